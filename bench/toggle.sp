plumbvref enable toggled during start-up
.include netlist/plumbvref.sp

* SUPPLIES
vmacro VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vground VSS 0 0

* ENABLE
* EN rises at 10 us, falls 2 us later while the core is still starting, and rises again at 13 us.
ven ENN 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0)
xdrive EN ENN VDRV VSS sg13g2_inv_1

* MACRO AND LOADS
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDRV VSS sg13g2_buf_1

.control
save v(vdd) v(en) v(vref) v(ready) i(vmacro)
* Steps of 50 ns at most: a whole sign-off at 50 ns ran this bench at every corner without a stop, at less CPU time than the
* earlier, finer cap (design notes, the sign-off's cost).
tran 50n 73u

* LAST EN EDGE
let n = length(time)
let vhigh = v(en) gt (vecmax(v(vdd)) / 2)
let rising = vhigh[1,n-1] * (1 - vhigh[0,n-2])
let tedge = vecmax(rising * time[1,n-1])
set edge = "$&tedge"
set readyfrom = "$&tedge"
set powerdown = 0
.endc
.include bench/settle.inc
.end
