plumbvref loop gain at the amplifier output, Tian double injection
.include netlist/plumbvref.sp

* MACRO OPENED AT PG
* The probe must sit inside the macro, so this is the top cell's own wiring with the amplifier driving PGAMP
* and PG brought out. tests/test_benches.py keeps it equal to plumbvref.
.subckt plumbvref_opened VDD VSS EN VREF READY PG PGAMP
xpd VDD VSS EN ENI ENB PG VA VB VREF plumbvref_pd
xcore VDD VSS PG VA VB VREF plumbvref_core
xamp VDD VSS VB VA PGAMP NT BIAS ENI ENB D1 X DETOK plumbvref_amp
xstartup VDD VSS PG NT KICK HEADOK ENI ENB SENSE PB plumbvref_startup
xready VDD VSS PG VA VB VREF NT BIAS KICK HEADOK ENI ENB READY plumbvref_ready
xcwpg PG VSS cparasitic c=20f
xcwva VA VSS cparasitic c=12f
xcwvb VB VSS cparasitic c=12f
xcwvref VREF VSS cparasitic c=10f
xcwnt NT VSS cparasitic c=30f
xcwbias BIAS VSS cparasitic c=10f
xcwkick KICK VSS cparasitic c=10f
xcwheadok HEADOK VSS cparasitic c=10f
xcweni ENI VSS cparasitic c=30f
xcwenb ENB VSS cparasitic c=30f
xrestart VDD VSS SENSE PB HEADOK NT ENB D1 X DETOK plumbvref_restart
xcwsense SENSE VSS cparasitic c=10f
xcwpb PB VSS cparasitic c=10f
xcwd1 D1 VSS cparasitic c=5f
xcwx X VSS cparasitic c=5f
xcwdetok DETOK VSS cparasitic c=5f
.ends plumbvref_opened

* LOAD
* The phase margin row holds 2 pF on VREF, and a row of its own sets a heavier load by this parameter.
.param cload = 2p

* SUPPLIES
* Each source has a DC value for the operating point pass and a ramp for the transient pass, which starts
* from zero (uic) and needs no operating point of its own.
vmacro VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vground VSS 0 0

* WAKE
* EN rises at 4 us for the transient that settles both copies, and is high in the operating point pass.
vwake WAKE 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.002u 0)

* The transient runs on KLU, which is about twice as fast with extracted cores. The operating point pass
* goes back to Sparse, because KLU refuses nodesets on some nodes of the handback.
.options klu

* VOLTAGE INJECTION
* Two copies take the two injections in one AC run, so that the operating point is solved once.
xdrive1 EN1 WAKE VDD VSS sg13g2_inv_1
xdut1 VDD VSS EN1 VREF1 READY1 PG1 PGAMP1 plumbvref_opened
cload1 VREF1 VSS {cload}
xload1 READYBUF1 READY1 VDD VSS sg13g2_buf_1
vinject1 PROBE1 PGAMP1 dc 0 ac 1
vjoin1 PG1 PROBE1 dc 0

* CURRENT INJECTION
xdrive2 EN2 WAKE VDD VSS sg13g2_inv_1
xdut2 VDD VSS EN2 VREF2 READY2 PG2 PGAMP2 plumbvref_opened
cload2 VREF2 VSS {cload}
xload2 READYBUF2 READY2 VDD VSS sg13g2_buf_1
vinject2 PROBE2 PGAMP2 dc 0
iinject2 VSS PROBE2 dc 0 ac 1
vjoin2 PG2 PROBE2 dc 0

.control
* The operating point comes from the macro's own wake-up, as in the dc bench: the transient pass writes
* every node as a nodeset into handback.sp, which includes this deck again (signoff runs it as run.sp),
* and the operating point pass solves from there with Newton and gmin stepping only. The transient
* fallback is off (optran step 0), so a failed solve stops the run with an error. An AC analysis on a
* fallback's solution read the loop gain about 0.6 dB low.
if $?handback

  * OPERATING POINT PASS
  reset
  optran 1 1 0 0 1u 0
  op
  if $sim_status = 0
    let drift1 = abs(v(vref1) - $vrefend1)
    let drift2 = abs(v(vref2) - $vrefend2)
    echo "handback drift: $&drift1 $&drift2 V"

    * A copy left at the core's zero-current state would give a loop gain of a circuit that is off.
    let started = (v(vref1) gt 0.3) * (v(vref2) gt 0.3)
    if (drift1 lt 100u) and (drift2 lt 100u) and (started gt 0)
      set solved = 1
    end
  end

  * LOOP GAIN
  * Tian's return ratio is negated so that a stable loop starts at 0 degrees.
  if $solved gt 0
    ac dec 20 10 100meg
    let vinj = i(vinject1)
    let vprobe = v(probe1)
    let iprobe = v(probe2)
    let iinj = i(vinject2)
    let tian = 1/(1 - 1/(2*(vinj*iprobe - vprobe*iinj) + vprobe + iinj))
    let loop = -tian
    let loopdb = db(loop)
    let loopdeg = 180/pi*cph(loop)

    * PLOT DATA
    * The gain and phase of the negated return ratio go to loop.data for the datasheet's plot (make plots).
    set wr_singlescale
    set wr_vecnames
    wrdata loop.data loopdb loopdeg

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
    set pm = "$&pm_deg"
    set ugf = "$&ugf_khz"
    set gain = "$&gain_db"
  end

else

  * TRANSIENT PASS
  set handback
  set solved = 0
  set pm = -999
  set ugf = -1
  set gain = -999
  optran 1 1 1 0 1u 0
  save v(vref1) v(vref2)
  * 80 us: at 50 us the held bias still moved VREF by up to 91 uV (fast, 10 pF), close to what the
  * handback accepts.
  * Steps of 50 ns at most: a whole sign-off at 50 ns ran this bench at every corner without a stop, at less CPU time than the
  * earlier, finer cap (design notes, the sign-off's cost).
  tran 50n 80u uic
  if $sim_status = 0
    let last = length(time) - 1
    let vrefend1 = v(vref1)[last]
    let vrefend2 = v(vref2)[last]
    set vrefend1 = "$&vrefend1"
    set vrefend2 = "$&vrefend2"

    * HANDBACK
    * Every node but QB becomes a nodeset of a second deck, which is sourced.
.include bench/handback.inc
  end
  echo "pm_deg = $pm"
  echo "ugf_khz = $ugf"
  echo "gain_db = $gain"

end
.endc
.end
