plumbvref READY window from a ramped push and pull on VREF
.include netlist/plumbvref.sp

* SUPPLIES
vmacro VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vground VSS 0 0

* ENABLE
ven ENN 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
xdrive EN ENN VDRV VSS sg13g2_inv_1

* MACRO AND LOADS
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDRV VSS sg13g2_buf_1

* PUSH AND PULL
* The push starts 95 us after the enable edge, so the hold after READY's first rise lasts 60 us even in a
* part whose READY comes 35 us after the edge. The source rests near VREF behind 50 MOhm, so it barely
* loads the wake-up and the hold. Against VREF's own 460 to 550 kOhm, 1.2 V of ramp moves VREF by about
* 1.8% in 25 us. It starts at 0 V, so the operating point is the wake bench's, and reaches its rest in
* power-down.
.param vrest = 0.66
vpush PUSH 0 pwl(0 0 1u 0 4u {vrest} 100u {vrest} 125u {vrest + 1.2} 150u {vrest} 165u {vrest}
+ 190u {vrest - 1.2} 215u {vrest} 230u {vrest})
rpush PUSH VREF 50Meg

.control
save v(vdd) v(vref) v(ready)
* Steps of 25 ns at most, as the wake bench: at 50 ns, 4 of 100 samples at slow_hot stopped with 'timestep
* too small' in a core npn near 20 us, and all four ran at 25 ns.
tran 25n 230u
set pushfrom = 100e-6
set pullfrom = 165e-6
.endc
.include bench/window.inc
.end
