plumbvref wake-up from power-down
.include netlist/plumbvref.sp

* SUPPLIES
* The macro has a supply of its own, so that idd and ipd hold the macro alone.
vmacro VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vground VSS 0 0

* ENABLE
* EN is low for 10 us, long enough for the power-down current to settle, then rises through a kit inverter.
ven ENN 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
xdrive EN ENN VDRV VSS sg13g2_inv_1

* SOLVER
* Currents converge to 10 pA here, because slow sample 4 stopped with 'timestep too small' in a core npn as
* its low window comparator switched. The same tolerance in every bench stopped the loop bench at slow and
* the tempco bench at slow and slow_hot instead. Steps of 25 ns at most: at 50 ns, slow samples 16 and 25
* and fast_cold sample 5 stopped the same way, while at 20 and 25 ns all 60 samples ran.
.options abstol=1e-11

* MACRO AND LOADS
.param cload = 2p
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS {cload}
xload READYBUF READY VDRV VSS sg13g2_buf_1

* MB PROBE
* The core is simulated as extracted, where MB has no stable instance name. A device of MB's size on a
* supply of its own copies MB's gate and drain voltages through sensing sources, so it carries MB's
* current without loading the macro. Under mismatch it draws its own sample.
vprobe PROBES 0 {vdd}
eprobe_gate PROBEG 0 xdut.pg 0 1
eprobe_drain PROBED 0 xdut.vb 0 1
xprobe_mb PROBED PROBEG PROBES PROBES sg13_lv_pmos w=4u l=12u

.control
save v(vdd) v(en) v(vref) v(ready) i(vmacro) v(xdut.kick)
+ @n.xprobe_mb.nsg13_lv_pmos[ids] @n.xdut.xstartup.xref_diode.nsg13_lv_nmos[ids]
tran 25n 70u

* PLOT DATA
* EN, VREF and READY go to wake.data for the datasheet's plot (make plots).
set wr_singlescale
set wr_vecnames
wrdata wake.data v(en) v(vref) v(ready)

let vhigh = v(en) gt (vecmax(v(vdd)) / 2)
let tedge = vecmin(vhigh * time + (1 - vhigh) * 1)
set edge = "$&tedge"
set readyfrom = "$&tedge"
set powerdown = 1

* HAND-OFF
* The threshold is two reference units while the injector runs and one after it, so the final MB
* current is compared with the reference diode's current.
let kick = v(xdut.kick)
let copy = @n.xprobe_mb.nsg13_lv_pmos[ids]
let unit = @n.xdut.xstartup.xref_diode.nsg13_lv_nmos[ids]
set handoffunits = 2
.endc
.include bench/handoff.inc
.include bench/settle.inc
.end
