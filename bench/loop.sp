plumbvref loop gain at the amplifier output, Tian double injection
.include netlist/plumbvref.sp

* MACRO OPENED AT PG
* The probe must sit inside the macro, so this is the top cell's own wiring with the amplifier driving PGAMP
* and PG brought out. tests/test_benches.py keeps it equal to plumbvref.
.subckt plumbvref_opened VDD VSS EN VREF READY PG PGAMP
xpd VDD VSS EN ENI ENB PG plumbvref_pd
xcore VDD VSS PG VA VB VREF plumbvref_core
xamp VDD VSS VB VA PGAMP NT ENI ENB plumbvref_amp
xstartup VDD VSS PG NT KICK ENI ENB plumbvref_startup
xready VDD VSS PG VA VB NT KICK ENI ENB READY plumbvref_ready
xcwpg PG VSS cparasitic c=40f
xcwva VA VSS cparasitic c=25f
xcwvb VB VSS cparasitic c=25f
xcwvref VREF VSS cparasitic c=20f
xcwnt NT VSS cparasitic c=30f
xcwkick KICK VSS cparasitic c=10f
xcweni ENI VSS cparasitic c=30f
xcwenb ENB VSS cparasitic c=30f
.ends plumbvref_opened

* SUPPLIES
vmacro VDD 0 {vdd}
vground VSS 0 0

* VOLTAGE INJECTION
* Two copies take the two injections in one AC run, so that the operating point is solved once.
xdrive1 EN1 VSS VDD VSS sg13g2_inv_1
xdut1 VDD VSS EN1 VREF1 READY1 PG1 PGAMP1 plumbvref_opened
cload1 VREF1 VSS 2p
xload1 READYBUF1 READY1 VDD VSS sg13g2_buf_1
vinject1 PROBE1 PGAMP1 dc 0 ac 1
vjoin1 PG1 PROBE1 dc 0

* CURRENT INJECTION
xdrive2 EN2 VSS VDD VSS sg13g2_inv_1
xdut2 VDD VSS EN2 VREF2 READY2 PG2 PGAMP2 plumbvref_opened
cload2 VREF2 VSS 2p
xload2 READYBUF2 READY2 VDD VSS sg13g2_buf_1
vinject2 PROBE2 PGAMP2 dc 0
iinject2 VSS PROBE2 dc 0 ac 1
vjoin2 PG2 PROBE2 dc 0

.control
* Gmin stepping fails on this loop. Where source stepping fails too (at slow), the operating point falls
* back to a 200 us transient of the macro's own start-up, with the supplies ramped over 20 us because a
* start from the full supply stalls at fast. The AC on that fallback reads about 1 degree of margin high.
optran 1 1 1 100n 200u 20u
ac dec 20 10 100meg

* Tian's return ratio is negated so that a stable loop starts at 0 degrees.
let vinj = i(vinject1)
let vprobe = v(probe1)
let iprobe = v(probe2)
let iinj = i(vinject2)
let tian = 1/(1 - 1/(2*(vinj*iprobe - vprobe*iinj) + vprobe + iinj))
let loop = -tian
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)

* FIGURES
let gain_db = loopdb[0]
let ugf_hz = -1
let phase_deg = -999
meas ac ugf_hz when loopdb=0 fall=1
meas ac phase_deg find loopdeg at=ugf_hz
let pm_deg = 180 + phase_deg
if ugf_hz < 0
  let pm_deg = -999
end
if real(loop[0]) <= 0
  let pm_deg = -999
end
let ugf_khz = ugf_hz/1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "gain_db = $&gain_db"
.endc
.end
