plumbvref start from the zero-current state with EN high
.include netlist/plumbvref.sp

* SUPPLIES
vmacro VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vground VSS 0 0

* MACRO AND LOADS
* EN comes from a kit inverter with its input at VSS, so it is high from the start.
xdrive EN VSS VDRV VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDRV VSS sg13g2_buf_1

* ZERO-CURRENT STATE
* Every node starts at VSS but PG, which sits at VDD so that every mirror leg is off, and one more node
* at VDD: the start-up reference's PB when pbhigh is 1, else the ready filter's capacitor.
.param pbhigh = 0
.param vpb = {pbhigh}
.ic v(xdut.pg) = {vdd} v(xdut.xstartup.pb) = {vdd * vpb} v(xdut.xready.delay) = {vdd * (1 - vpb)}

.control
save v(vdd) v(vref) v(ready) i(vmacro)
* Steps of 50 ns at most, as in the enabled bench
tran 50n 60u uic
set edge = 0
set readyfrom = 0
set powerdown = 0
.endc
.include bench/settle.inc
.end
