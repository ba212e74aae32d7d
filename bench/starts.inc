* PG HELD AT VSS AND AT VDD
* EN is high from the start, with PG held at VSS (every mirror fully on, where a sink that followed PG
* would latch) or at VDD (the core's zero-current state) until 3 us, then free.
xdrive2 EN2 VSS VDD VSS sg13g2_inv_1
xdut2 VDD VSS EN2 VREF2 READY2 plumbvref
cload2 VREF2 VSS 2p
xload2 READYBUF2 READY2 VDD VSS sg13g2_buf_1

xdrive3 EN3 VSS VDD VSS sg13g2_inv_1
xdut3 VDD VSS EN3 VREF3 READY3 plumbvref
cload3 VREF3 VSS 2p
xload3 READYBUF3 READY3 VDD VSS sg13g2_buf_1

* Test switches on the top-cell net PG. They are open in the operating point pass (HOLD at 0), where
* their 1e15 ohm carries far less current than any leakage of the macro.
vhold HOLD 0 dc 0 pwl(0 1 3u 1 3.01u 0)
shold2 xdut2.pg VSS HOLD 0 pghold
shold3 xdut3.pg VDD HOLD 0 pghold
.model pghold sw vt=0.5 vh=0.1 ron=100 roff=1e15
