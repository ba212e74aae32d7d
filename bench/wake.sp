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

* MACRO AND LOADS
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDRV VSS sg13g2_buf_1

.control
save v(vdd) v(en) v(vref) v(ready) i(vmacro) v(xdut.kick)
+ @n.xdut.xcore.xmb.nsg13_lv_pmos[ids] @n.xdut.xstartup.xref_diode.nsg13_lv_nmos[ids]
tran 10n 70u
let vhigh = v(en) gt (vecmax(v(vdd)) / 2)
let tedge = vecmin(vhigh * time + (1 - vhigh) * 1)
set edge = "$&tedge"
set readyfrom = "$&tedge"
set powerdown = 1

* HAND-OFF
* The threshold is two reference units while the injector runs and one after it, so the final MB
* current is compared with the reference diode's current.
let kick = v(xdut.kick)
let copy = @n.xdut.xcore.xmb.nsg13_lv_pmos[ids]
let unit = @n.xdut.xstartup.xref_diode.nsg13_lv_nmos[ids]
set handoffunits = 2
.endc
.include bench/handoff.inc
.include bench/settle.inc
.end
