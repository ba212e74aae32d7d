plumbvref operating point from three starts
.include netlist/plumbvref.sp

* SUPPLIES
* Each source has a DC value for the operating point pass and a ramp for the transient pass, which starts
* from zero (uic) because an operating point solved with PG forced failed at slow.
vmacro VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vground VSS 0 0

* WAKE-UP FROM POWER-DOWN
vwake WAKE 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.002u 0)
xdrive1 EN1 WAKE VDD VSS sg13g2_inv_1
xdut1 VDD VSS EN1 VREF1 READY1 plumbvref
cload1 VREF1 VSS 2p
xload1 READYBUF1 READY1 VDD VSS sg13g2_buf_1

* MISMATCH PROBES
* Two equal transistors with every terminal on VSS, which draw their own thresholds only in a mismatch
* sample. They follow the macro, so that its draws do not depend on them.
xprobe1 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xprobe2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* The transient runs on KLU, which is about twice as fast with extracted cores. The operating point pass
* goes back to Sparse, because KLU refuses nodesets on some nodes of the handback. Currents converge to
* 10 pA, as in the wake bench: while the restart block was added, typ samples 4, 29 and 32 and the held
* starts at slow each stopped once with 'timestep too small' in a core npn, each in a different sign-off.
.options klu abstol=1e-11

.control
* Gmin and source stepping from scratch fail on this loop, and its transient fallback stops at slow_hot,
* so every operating point is solved by Newton from nodesets that a settled transient hands back. optran
* with a step of 0 turns the fallback off in both passes, so a failed solve stops the run. A mismatch
* sample simulates the wake-up alone and gives vref. The nominal run adds the starts with PG held at VSS
* and at VDD (bench/starts.inc) and gives their spread as well, because under mismatch they would be
* other parts.
if $?handback

  * OPERATING POINT PASS
  * A solution more than 0.1 mV from where its transient ended is another solution or an unsettled start,
  * and leaves the failing values in place.
  reset
  optran 1 1 0 0 1u 0
  op
  if $sim_status = 0
    let drift1 = abs(v(vref1) - $vrefend1)
    echo "handback drift: $&drift1 V"
    if drift1 lt 100u
      set vref = "$&v(vref1)"
    end
    if $?starts
      let drift2 = abs(v(vref2) - $vrefend2)
      let drift3 = abs(v(vref3) - $vrefend3)
      echo "handback drift of the held starts: $&drift2 $&drift3 V"
      if (drift1 lt 100u) and (drift2 lt 100u) and (drift3 lt 100u)
        let low = abs(v(vref1) - v(vref2))
        let high = abs(v(vref1) - v(vref3))
        let apart = abs(v(vref2) - v(vref3))
        let worst = (low + high + abs(low - high)) / 2
        let spread = 500 * (worst + apart + abs(worst - apart))
        set vrefpglow = "$&v(vref2)"
        set vrefpghigh = "$&v(vref3)"
        set spread = "$&spread"
      end
    end
  end

else

  if $?decided = 0
    set decided
    set vref = 0
    set vrefpglow = 0
    set vrefpghigh = 0
    set spread = 999
.include bench/mismatch.inc

    * NOMINAL RUN
    * starts.sp adds the held macros to this deck and is sourced here, so the transient pass below runs
    * inside it on all three macros. A configuration that judges vref alone sets vref_only in its
    * .spiceinit, and its nominal runs simulate the wake-up macro alone.
    if ($sample = 0) and ($?vref_only = 0)
      set starts
      set deck = starts.sp
      echo "* three starts" > starts.sp
      echo ".include run.sp" >> starts.sp
      echo ".include bench/starts.inc" >> starts.sp
      source starts.sp
    end
    if $sample < 0
      echo "the mismatch libraries and the probes disagree, so every figure stays failing"
      set transient
    end
  end

  if $?transient = 0

    * TRANSIENT PASS
    * Steps of 50 ns at most. They once stopped with 'timestep too small' on the npn's thermal node at
    * slow_hot and fast_cold, and no longer did with the solver options of the sign-off. A mismatch sample
    * stops at 100 us, where the held bias has settled for about five of its 20 us time constants and each
    * of the 50 samples at typ lay within 17 uV of its solution. The held starts keep 150 us. Transients of
    * 80 and 110 us were tried together with a change in the ready block, and typ sample 1 then stopped
    * with 'timestep too small' in Q1 at 14.5 us; both were taken back.
    set transient
    set handback
    optran 1 1 1 0 1u 0
    if $?starts
      save v(vref1) v(vref2) v(vref3)
      tran 50n 150u uic
    else
      save v(vref1)
      tran 50n 100u uic
    end

    let started = 0
    if $sim_status = 0
      let last = length(time) - 1
      let vrefend1 = v(vref1)[last]
      set vrefend1 = "$&vrefend1"
      let started = vrefend1 gt 0.3
      if $?starts
        let vrefend2 = v(vref2)[last]
        let vrefend3 = v(vref3)[last]
        set vrefend2 = "$&vrefend2"
        set vrefend3 = "$&vrefend3"
        echo "transient ends: $&vrefend1 $&vrefend2 $&vrefend3 V"
        let started = started * (vrefend2 gt 0.3) * (vrefend3 gt 0.3)
      else
        echo "transient ends: $&vrefend1 V"
      end
    end

    * NO START
    * A start still near zero current has found the core's other operating point, where the npn's
    * self-heating gives ngspice a NaN. The spread is then taken from the transient, and vref stays failing.
    if ($sim_status = 0) and (started lt 1) and ($?starts)
      echo "a start did not start"
      let low = abs(vrefend1 - vrefend2)
      let high = abs(vrefend1 - vrefend3)
      let apart = abs(vrefend2 - vrefend3)
      let worst = (low + high + abs(low - high)) / 2
      let spread = 500 * (worst + apart + abs(worst - apart))
      set vrefpglow = "$&vrefend2"
      set vrefpghigh = "$&vrefend3"
      set spread = "$&spread"
    end
    if started gt 0

      * HANDBACK
.include bench/handback.inc
    end
  end

  * FIGURES
  * Printed once, by the first deck to get here. A mismatch sample prints vref alone.
  if $?printed = 0
    set printed
    echo "vref = $vref"
    if ($sample < 1) and ($?vref_only = 0)
      echo "vref_pg_low = $vrefpglow"
      echo "vref_pg_high = $vrefpghigh"
      echo "start_spread_mv = $spread"
    end
  end

end
.endc
.end
