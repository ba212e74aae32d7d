plumbvref started from an operating point with EN high
.include netlist/plumbvref.sp

* SUPPLIES
vmacro VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vground VSS 0 0

* MACRO AND LOADS
* EN comes from a kit inverter with its input at VSS, so it is high in the operating point.
xdrive EN VSS VDRV VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDRV VSS sg13g2_buf_1

.control
save v(vdd) v(vref) v(ready) i(vmacro) v(xdut.enb)

* OPERATING POINT
* Newton, gmin stepping and source stepping, with the transient fallback off. ngspice's default would
* otherwise fall back to a 10 us transient from zero at full supply, which is a forced start and not an
* operating point, and which itself stopped with 'timestep too small' at several corners. A solve that
* fails here is an ngspice error, so the run gives no figures and the row fails.
optran 1 1 1 0 1u 0
op
let enbop = v(xdut.enb)
echo "enb_v = $&enbop"

* TRANSIENT
* Steps of 50 ns at most: a whole sign-off at 50 ns ran this bench at every corner without a stop, at less CPU time than the
* earlier, finer cap (design notes, the sign-off's cost).
tran 50n 30u
set edge = 0
set readyfrom = 0
set powerdown = 0
.endc
.include bench/settle.inc
.end
