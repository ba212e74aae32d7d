plumbvref short supply dip from a settled macro
.include netlist/plumbvref.sp

* SUPPLIES
* After a wake-up at {vdd} the supply falls to vlow in 1 us at 40 us, stays there for tdip and returns
* in 1 us. The run ends at 160 us, so tdip must stay below about 50 us for READY to come back. The EN
* driver shares the macro's rail, as it would on chip.
.param vlow = 1.05
.param tdip = 2u
vmacro VDD 0 pwl(0 {vdd} 40u {vdd} 41u {vlow} {41u + tdip} {vlow} {42u + tdip} {vdd})
vground VSS 0 0

* ENABLE
ven ENN 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
xdrive EN ENN VDD VSS sg13g2_inv_1

* MACRO AND LOADS
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDD VSS sg13g2_buf_1

.control
save v(vdd) v(vref) v(ready)
* Steps of 50 ns at most: a whole sign-off at 50 ns ran this bench at every corner without a stop, at less CPU time than the
* earlier, finer cap (design notes, the sign-off's cost).
tran 50n 160u
set start = 40u
.endc
.include bench/dip.inc
.end
