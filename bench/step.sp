plumbvref supply steps of 60 mV and of the whole range
.include netlist/plumbvref.sp

* SUPPLIES
* After the wake-up the supply steps by 60 mV in 1 us towards the inside of the range and back, then
* moves to 1.1 V over 10 us and steps across the whole range in 1 us, up and down. Every level is held
* for 40 or 60 us, long enough for VREF to settle, since the settled value ends each level. The EN driver
* and the READY buffer share the macro's rail, as they would on chip.
.param vinner = {vdd < 1.3 ? vdd + 0.06 : vdd - 0.06}
vmacro VDD 0 pwl(0 {vdd} 60u {vdd} 61u {vinner} 100u {vinner} 101u {vdd} 140u {vdd} 150u 1.1
+ 200u 1.1 201u 1.32 260u 1.32 261u 1.1 320u 1.1)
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

* Steps of 50 ns at most. 20 ns steps once stopped with 'timestep too small' in a core npn during the
* 1.1 to 1.32 V step at typ, and no longer did with the solver options of the sign-off.
tran 50n 320u
set smallbounds = ( 60e-6 100e-6 140e-6 )
set widebounds = ( 200e-6 260e-6 320e-6 )
.endc
.include bench/step.inc
.end
