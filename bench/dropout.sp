plumbvref supply dropout with EN held high
.include netlist/plumbvref.sp

* SUPPLIES
* After a wake-up at {vdd} the supply falls to vlow in 1 us at 40 us, stays there for 20 us and returns in
* 1 us. The run ends 150 us after the supply is back.
.param vlow = 0.5
vmacro VDD 0 pwl(0 {vdd} 40u {vdd} 41u {vlow} 61u {vlow} 62u {vdd})
vground VSS 0 0

* ENABLE
* Two kit inverters on the macro's rail, so EN follows the supply down and stays high through the dropout.
ven ENN 0 pwl(0 0 10u 0 10.002u {vdd})
xdrive_first ENM ENN VDD VSS sg13g2_inv_1
xdrive_second EN ENM VDD VSS sg13g2_inv_1

* SOLVER
* The core restarts from zero current here, so the wake bench's current tolerance and its 25 ns step
* apply. An earlier cut of the restart, inside the amplifier, stopped at slow with 'timestep too small' in
* Q1 at 25 to 50 ns as the injector handed off, and the present one runs at 25 ns at every corner.
.options abstol=1e-11

* MACRO AND LOADS
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDD VSS sg13g2_buf_1

.control
save v(vdd) v(vref) v(ready)
tran 25n 212u
set start = 40u
.endc
.include bench/dip.inc
.end
