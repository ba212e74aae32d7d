plumbvref short EN pulse after settling
.include netlist/plumbvref.sp

* SOLVER
* Currents converge to 10 pA here, as in the wake bench: with the default the 2 us pulse at slow stopped
* with 'timestep too small' in a core npn at 53.7 us.
.options abstol=1e-11

* SUPPLIES
vmacro VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vground VSS 0 0

* ENABLE
* EN rises at 10 us, and the macro settles for 30 us before EN goes low for tlow and high again.
.param tlow = 2e-8
ven ENN 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 40u 0 40.002u {vdd} {40.002u + tlow} {vdd} {40.004u + tlow} 0)
xdrive EN ENN VDRV VSS sg13g2_inv_1

* MACRO AND LOADS
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDRV VSS sg13g2_buf_1

.control
save v(vdd) v(en) v(vref) v(ready) i(vmacro) v(xdut.eni)
* Steps of 50 ns at most: a whole sign-off at 50 ns ran this bench at every corner without a stop, at less CPU time than the
* earlier, finer cap (design notes, the sign-off's cost).
tran 50n 82u
let eni = v(xdut.eni)
.endc
.include bench/pulse.inc
.include bench/offtime.inc
.include bench/settle.inc
.include bench/peak.inc
.end
