plumbvref slow supply fall through the regulating minimum and back
.include netlist/plumbvref.sp

* SUPPLIES
* After a wake-up at {vdd} the supply falls to 0.75 V over 350 us (1 to 1.6 mV/us), stays there for
* 20 us and rises back as slowly. The EN driver shares the macro's rail, as it would on chip.
.param vlow = 0.75
.param tfall = 390u
vmacro VDD 0 pwl(0 {vdd} 40u {vdd} {tfall} {vlow} {tfall + 20u} {vlow} {2 * tfall - 20u} {vdd})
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
tran 50n 800u

* PLOT DATA
* VDD, VREF and READY go to brownout.data for the datasheet's plot (make plots).
set wr_singlescale
set wr_vecnames
wrdata brownout.data v(vdd) v(vref) v(ready)

set settled = 40e-6
set vlow = 0.75
.endc
.include bench/brownout.inc
.end
