plumbvref start from the zero-current state with EN high
.include netlist/plumbvref.sp

* SUPPLIES
vmacro VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vground VSS 0 0

* SOLVER
* The core starts from zero current here, as in a wake-up, so the wake bench's current tolerance applies.
* Steps of 20 ns at most: at 25 ns the start at slow with PB at VDD stopped with 'timestep too small' in Q1
* near 24 us, at 20 and 15 ns it ran.
.options abstol=1e-11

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
.ic v(xdut.pg) = {vdd} v(xdut.pb) = {vdd * vpb} v(xdut.xready.delay) = {vdd * (1 - vpb)}

.control
save v(vdd) v(vref) v(ready) i(vmacro)
tran 20n 60u uic
set edge = 0
set readyfrom = 0
set powerdown = 0
.endc
.include bench/settle.inc
.end
