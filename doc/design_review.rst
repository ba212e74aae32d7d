Design review
=============

The plan was reviewed before any circuit existed, by hand calculation from the model cards. The table
holds each finding, what we did about it, and the run that covers it now. A run named as a bench is
``signoff sim signoff/plumbvref.toml BENCH`` and is judged at every corner by ``signoff run``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The zero-TC condition took the bridge as R2 R3 / (R2 + R3), while the bridge current comes
       from the MO copy and acts as about R2/3. The plan's values gave about 560 ppm/C.
     - high
     - R2 = R3 of 24 units, about twice R1 (13 units), with R1 as the fine trim.
     - ``tempco`` at every corner (23.7, 13.5 and 28.0 ppm/C). The R1 sweep at typical (12 to 15
       units) is recorded in the design notes.
   * - 2
     - The second-stage sink followed PG, a local positive loop that cost phase and could latch PG
       low with VREF near VDD.
     - high
     - The sink is mirrored from NT. The tail also follows NT (design notes, line regulation).
     - ``loop`` at every corner (phase margin 70 to 77 degrees); ``dc`` from a plain start, PG at
       VSS and PG at VDD, with the own row ``dc_starts``; ``ramp`` with the 1 ms ramp at every corner.
   * - 3
     - Power-down left the threshold branches undefined, and the READY clamp fought its driver.
     - high
     - The threshold leg is cut by a switch on ENB and NT is parked at VSS. The comparator node and
       the delay capacitor are parked low and the sense node in its inject state. READY is a NOR of
       ENB and the delayed flag, so nothing fights it.
     - ``wake`` prints ``ipd_na`` and ``ready_max_before_v`` at every corner (own row
       ``ready_powerdown``); ``toggle`` drops EN while the core starts (own row ``en_toggle``).
   * - 4
     - READY rose before VREF could be used, by 4 us after a wake-up and for about 200 us of a
       1 ms ramp.
     - medium
     - A ready delay on a MIM capacitor (6.6 us at typical), charged by a PG copy once the comparator has
       tripped. This holds for wake-ups. It does not hold for the 1 ms ramp, where the comparator
       trips near 0.8 V of supply and the delay runs out long before the loop regulates. That case
       was closed by the READY of findings 8 and 9, which needs regulation before the delay starts.
     - ``wake`` and ``ramp`` print ``vref_err_at_ready_pct`` at every corner, judged by the own
       rows ``ready_wake`` and ``ready_ramp``, both met at all five corners (README, results).
   * - 5
     - The output sigma had no margin at p = 16.
     - medium
     - p = 32 with leg B at 0.5 uA, and MA from eight shorter units so that PG stays light.
     - ``dc`` with 50 mismatch samples at typical, the row ``sigma`` (6.7 mV with the extracted
       core), and 300 samples by ``make sigma``. The datasheet (mismatch) sets both against the budget.
   * - 6
     - The start-up cannot hand off at 90% of the core current, so the loop must close the rest
       from about 50%.
     - medium
     - The injector hands off when a PG copy passes one NT unit, near 60% of the final current, and
       the loop crosses over at 87 to 107 kHz.
     - ``wake`` at every corner and with 30 mismatch samples at slow, the row ``wake_mismatch``
       (30 of 30 started).
   * - 7
     - Q0 runs near 60 nA a device, below the npn13G2 card's calibrated Vbe range.
     - low
     - None in the circuit. Nx = 10 sets the Vbe of Q1 and so VREF.
     - The datasheet's caveats.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Only the DC output would be judged on the extracted core. Layout capacitance on VB or PG moves
       the phase margin and the wake time while VREF stays put, so a macro that misses the phase
       margin could still sign off.
     - high
     - The macro's configuration gives the core its layout, so tempco, line, loop, wake with its
       mismatch samples, ramp, the supply current and our own rows all run on the macro with the
       extracted core, at the specification's limits and corners. The core's own configuration adds
       DRC, LVS and ``vref_corners`` on the core alone.
     - ``signoff run signoff/plumbvref.toml`` and ``signoff run signoff/plumbvref_core.toml``.

Review of the first cut
-----------------------

The landed first cut was simulated one bench at a time, with the crossings ss 1.1 V 85 C and ff 1.32 V
-20 C added. They are the corners ``slow_hot`` and ``fast_cold`` now, and every row runs at all five
corners with the core extracted from its drawing. The figures below are from ``signoff sim`` runs of
2026-12-25 on that macro, before the closing ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 8
     - READY rose before VREF was within 1% at the hot crossings (4.24% at slow_hot, all 30 mismatch
       samples there at 2.9 to 5.4%), because a current threshold plus a fixed delay ran out while the
       loop still slewed.
     - high
     - READY needs the core current past the hand-off, VA - VB inside a one-sided window of about
       10 mV and amplifier headroom, all three for a delay of about 6 us that any drop restarts.
     - ``ready_wake`` at every corner (0.14 to 0.33%); own row ``ready_wake_mismatch``, 30 samples at
       slow_hot; ``en_toggle``.
   * - 9
     - READY did not watch the supply. It stayed high below the regulating minimum, and on the 1 ms
       ramp it rose with VREF 26 to 44% off.
     - high
     - The headroom condition, a pMOS of two amplifier-load units on the window pair's tail, drops
       READY before the first stage loses its gain. READY reads it through a copy of the start-up's
       supply-hold pMOS, so it falls no later than the hold starts to lift the injector.
     - ``ready_ramp`` at every corner for both ramps; ``brownout``, a slow supply fall to 0.75 V and
       back, with the own rows ``brownout_regulating`` (lowest supply holding 1%, at most 1.1 V) and
       ``ready_brownout`` (worst VREF error while READY is high, at most 1%): 0.14 to 0.34% over the
       five corners (``signoff sim signoff/plumbvref.toml brownout --samples 0``, extracted core,
       2026-12-25).
   * - 10
     - The start-up and ready thresholds had no margin at fast_cold (final current over the NT sink
       1.005), since NT follows VDD while the core current is PTAT, and the sinks sat at a drain near
       0.9 V against the diode's 0.24 V.
     - high
     - The hand-off compares the MB copy with units of a weak-inversion PTAT reference, and the
       detector trips near the reference diode's drain voltage.
     - The own row ``handoff_ratio`` at every corner (1.46 to 1.82, band 1.35 to 2.0); own row
       ``wake_mismatch_fast_cold``, 30 samples.
   * - 11
     - The injector and the amplifier chattered at hand-off, four to seven times per wake-up.
     - medium
     - Two reference units while the injector runs and one after it give a 2:1 hysteresis. Below the
       supply at which the amplifier has headroom, the start-up holds the injector on, because a
       hand-off there chattered on the 1 ms ramp.
     - The own row ``handoffs`` (exactly one) at every corner; ``ramp`` with the 1 ms ramp.
   * - 12
     - The phase margin could not be measured at slow_hot, and elsewhere it was read on ngspice's
       transient fallback.
     - medium
     - The dc and loop benches settle a transient from zero, hand every node back as a nodeset and
       solve by Newton, with the fallback turned off, so a failed solve gives no figure.
     - ``pm``, ``vref_corners`` and ``dc_starts`` at every corner, extracted core
       (``signoff sim signoff/plumbvref.toml dc loop --samples 0``, 2026-12-25). At fast the solve
       first failed; the handback now leaves out the nodeset on the core's node QB (design notes,
       operating point and sweeps).
   * - 13
     - ``dc_starts`` could not see a second operating point, because source stepping ramped the three
       macros along one path.
     - medium
     - Each start settles on its own, with PG held at VSS or VDD by a test switch until 3 us, and its
       operating point is solved from where it settled.
     - ``dc_starts`` at every corner, and the 50 samples of the sigma row. Before the new start-up it
       found three samples that stayed at zero current from the PG-at-VDD start (design notes,
       zero-current state with EN high).

Review of the drawn core and the model
--------------------------------------

The macro with the extracted core and the model were simulated side by side with decks for heavier
loads, supply steps, short EN pulses and supply dips. Every finding below is now judged by an own row at
all five corners, on the macro with the core extracted from its drawing. Figures are from the
``signoff run signoff/plumbvref.toml`` of ``.ci/run`` on a fresh clone of 4131653 (2026-12-25) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - READY never looked at VREF. Into 10 pF at typ it rose at 11.4 us with VREF 14.3% low, because
       the VA - VB window was one-sided and VREF settles on its own pole of about 460 kΩ times the load.
     - high
     - READY compares VREF with an unloaded replica of the output leg (two MO-sized PG copies into R1 and
       the bridge at half scale), two-sided, 0.6% either way. The VA - VB window is closed from both
       sides, and a filter of about 1 us replaces the 6 us delay.
     - Own row ``ready_wake_10p`` (wake bench with ``cload`` at 10 pF, worst VREF error while READY is
       high, at most 1%): 0.05 to 0.20%. The planted fault ``ready_window_edges_exchanged`` must
       fail it.
   * - 15
     - A supply step inside the range moved VREF out of 1% while READY stayed high (slow_hot, 1.10 to
       1.16 V in 1 us: +1.26% and -1.22%). The supply rejection fell to 13.6 dB near 80 kHz.
     - high
     - The cause was the second-stage sink mirrored from NT, whose current follows VDD. The tail and the
       sinks are now mirrored from BIAS, which follows NT through a low-pass near 7 kHz and is preset
       for about 3 us after the enable edge (design notes, supply rejection and the bias hold).
     - Own rows on the ``step`` bench: ``vref_step`` (60 mV in 1 us towards the inside of the range and
       back, at most 1%): 0.14 to 0.24%; ``ready_step`` (1.10 to 1.32 V and back in 1 us, worst VREF error
       while READY is high, at most 1%): 0.61 to 0.83%. Own row ``psrr_min`` (lowest rejection, 1 Hz to
       10 MHz, at least 26 dB): 26.3 to 33.0 dB. Own row ``pm_10p`` (at least 55 degrees into 10 pF):
       73.8 to 78.9 degrees.
   * - 16
     - A short EN pulse restarted the core with an overshoot (20 ns at slow_hot: +5.05%), and READY
       returned with VREF 2.27% off.
     - high
     - ENB comes from a latch that holds every power-down for a minimum off time (1.0 to 4.0 us over the
       corners), and VA, VB and VREF are parked on ENB, so a short pulse ends in the same state as a
       long one. READY decides on VREF (finding 14).
     - ``enpulse`` with EN low for 20 ns, 200 ns and 2 us while settled: own rows ``en_pulse_ready``
       (worst VREF error while READY is high, at most 1%): 0.34 to 0.86%; ``en_pulse_restart``
       (VREF within 1% and READY high 20 us after EN returns): met at every corner and width. The bench also
       prints the overshoot, which fell to at most 1.3% (design notes, short EN pulses).
   * - 17
     - The model could not show findings 14 to 16. Its READY watched VREF against a 0.5% window, its
       only supply dependence was the static line term, and its comparison measured only curvature.
     - medium
     - The model's READY decides on VREF against a replica that the loop's overdrive pushes ahead of
       VREF, with the ready block's 0.6% window and filter. Its supply transfer is the DC line with a
       pole-zero pair fitted to the supply rejection at each corner.
     - The model bench, own rows ``model_wake_2p`` and ``model_wake_10p`` (wake time of the model
       against the transistors, at most 1 us): at most 0.010 us and at most 0.010 us; ``model_step``
       (worst error of the 60 mV step, at most 0.3 points): at most 0.118 points. The wake rows compare the same
       wake-ups that the fit reads, so they show the fit holds, not a prediction (datasheet, Verilog-A
       model). ``make records`` sets one dip and the 1 ms ramp on the transistors beside the model.
   * - 18
     - READY's latency was not stated. On fast supply falls it stayed high 0.3 to 0.5 us after VREF left
       1%.
     - low
     - With the bias hold VREF stays within 1% through the whole-range step, so READY has nothing to
       report there.
     - The ``step`` bench prints ``ready_latency_us``, the longest time READY is high with VREF outside
       1%: 0 / 0 / 0 / 0 / 0 us at typ, slow, fast, slow_hot and fast_cold. The datasheet gives it.
   * - 19
     - A deck that starts the macro enabled at ss 1.1 V 85 C gets no operating point.
     - low
     - None in the circuit. The datasheet's integration notes say how to start a simulation.
     - A scratch run of a deck that solves the operating point with EN high and with EN low
       (``signoff sim`` at slow_hot and typ, 2026-12-25): with EN high it failed at slow_hot and solved at
       typ, with EN low it solved at both. Every bench starts in power-down or hands an operating point
       back.

Review of READY from VREF
-------------------------

The macro with READY from VREF was simulated with 40 mismatch samples of the wake-up at three corners,
long holds, EN tied high on supply ramps, EN pulses near the minimum off time, supply steps and dips, and
VREF pushed by a slow DC current. Every row was met, and the faults below lay outside what the rows
measured. Unless a row names another run, its figures are from the ``signoff run
signoff/plumbvref.toml`` of ``.ci/run`` on a fresh clone of 0df65ad (2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - READY's window edges were misplaced and spread wide. Pushed by a slow DC current, READY fell at
       +0.69 to +1.29% and -0.07 to -0.90% over 12 samples at typ and slow_hot, because the upper edge's
       resistor carried both replica copies' current.
     - high
     - The copies and the bridge both feed REPHI and one window resistor sets both taps by resistor
       ratios. The comparator pairs are four times the area and their loads 4 by 8 um, with tails near
       0.5 uA. Each comparator's reference moves to a return tap about 0.08% further in once VREF has
       left the window (design notes, READY's window in every part, window hysteresis from the replica's
       taps, comparator offset and the window's width). The plan's 0.12% sigma is not reached, because
       MO alone gives 0.142%.
     - ``window`` bench (wake-up, a 60 us hold, then a push and pull at about 1 nA/us): own rows ``window_high`` and
       ``window_low`` (0.4 to 0.8% at five corners): upper 0.64 to 0.71%, lower 0.55 to 0.64%; ``window_high_mismatch`` and
       ``window_low_mismatch`` (0.2 to 0.95%, 12 samples at typ and slow_hot): upper 0.41 to 0.74% at typ and 0.46 to 0.77% at slow_hot, lower 0.47 to 0.80% and 0.51 to 0.86%. Over 100
       samples at slow_hot: upper edge 0.70% on average, 0.149% sigma, 0.31 to 1.05%, four of 96 above 1.0%; lower edge 0.65%, 0.139% sigma, 0.30 to 0.93%; four samples stopped with 'timestep too small' at 50 ns and read 0.33 to 0.94% at 25 ns (``signoff sim signoff/plumbvref.toml window --corner slow_hot --samples 100`` on 70b82b9) (``signoff/pending``, key ``window_sigma``). The planted fault
       ``upper_edge_resistor_doubled`` must fail ``window_high``.
   * - 21
     - READY chattered in a settled macro: 111 toggles in 400 us in dc sample 33 at typ, started with PG
       at VSS. Each RAW edge kicked PG by about 2 mV through the filter's charge copy.
     - high
     - Nothing that READY switches touches PG, VA, VB or VREF, the filter charges through rppd into a MIM
       capacitor, and the window has hysteresis taken from the replica's taps. The hysteresis first
       came from 2 nA switched into the comparators' own nodes, which cycled in dc sample 21 and stopped
       its handback (design notes, window hysteresis from the replica's taps).
     - Own row ``ready_chatter`` (READY's falls in the 60 us hold, zero, 12 samples at typ and slow_hot):
       zero in all 24 samples. The rebuilt sample 33 deck read no fall in 300 us (design notes, slow settling after
       the PG-at-VSS start). The dc bench's three starts run at the nominal corners (``dc_starts``), and
       its 50 samples at typ all hand back within 0.1 mV (sigma 7.21 mV).
   * - 22
     - READY trusted that the loop had converged. Released from a weak preset at slow it rose with VREF
       2.2% high; a 2 us dip to 1.05 V at fast left it high with VREF 0.96% low.
     - high
     - A check of BIAS against NT both ways (about 24 mV) keeps RAW low while the held bias is away from
       its settled point, and the wake preset fires whenever BIAS is about 25 mV below NT, whatever the
       enable edge. A check on the replica's own motion was not built.
     - Own rows ``ready_dip`` (dip bench, worst VREF error while READY is high, at most 1%, five corners):
       0.16 to 0.89%; ``ready_ramp_enabled`` (EN tied high, ramps of 10 us, 100 us and 1 ms at slow and
       slow_hot): at most 0.81%. The weak-preset deck (design notes, loop settling check): READY at 85.8 us
       with at most 0.49%, before the window's new hysteresis.
   * - 23
     - The enable latch had a mid-rail solution with EN high (ENB 0.53 V at slow, 0.61 V at fast), and the
       macro stayed off until disturbed.
     - medium
     - WAITED is reset from an inverter of ENB, so no DC solution with EN high holds ENB up.
     - The power-down block alone solved to ENB below 21 uV at five corners from three bad starting
       guesses. The own row ``enabled_start`` (EN high from the operating point) is unmet, because the
       whole macro's operating point with EN high does not converge at any corner; it stays in
       ``signoff/pending`` with three recorded attempts (design notes, an operating point with EN high).
   * - 24
     - The minimum off time spread from 1.0 to 4.0 us and made the restart after a short pulse late
       (21.35 us in slow_hot sample 12).
     - medium
     - Ten rppd units into a 0.89 pF MIM capacitor, read by a gate that switches lower at ss.
     - Own row ``en_off_time`` (0.75 to 1.25 us, EN low for 20 ns, five corners): 0.96, 1.02, 0.94, 1.18 and 0.80 us at typ, slow, fast, slow_hot and fast_cold.
       ``en_pulse_restart``: met at every corner and pulse width.
   * - 25
     - The sign-off cost more than CI can give on a smaller machine: 17,873 CPU seconds for both
       configurations, about two and a half hours on two cores, with dc near 10,000 s.
     - high
     - The dc bench simulates one macro in each mismatch sample and its three starts only in the nominal
       runs, and the core's configuration runs the wake-up macro alone. Every bench now caps its step at
       50 ns where it capped it at 10 ns, and the wake-up, window and model benches' transistor runs at 25 ns,
       because at 50 ns three wake-up samples, one temperature of the model's sweep and four of 100 window
       samples stopped with 'timestep too small' (design notes, the sign-off's cost). The held bias stays, so the
       DC transients keep their length.
     - The README's table of seconds by bench (``make cost``) from the closing run: 9,699 seconds in
       all, and 9,756 CPU seconds by ``/usr/bin/time`` for the whole of ``.ci/run``. Two more ``.ci/run``
       of the same netlists and benches (19972bc, fd7ca17) read 10,151 and 10,913 seconds by bench, so
       the budget is not met (``signoff/pending``, key ``signoff_cost``).
   * - 26
     - Thin margins and stale records: idd 23.4 uA at typ, ipd 45.4 nA at fast, line 4.66 mV/V and
       psrr_min 26.3 dB at slow_hot, wake at slow_hot up to 18.0 us in mismatch; sigma, records, yield
       and plots from older states of the macro.
     - medium
     - The preset leg runs only while the one-shot holds it on, and the second stage's sink switch is
       thick-oxide. MA's length and the rejection at slow_hot were not changed. Two parks of the window
       tails that cut ipd at fast to 34 and 65 nA were taken back after they stopped the sign-off's
       solver (design notes, power-down current of the window tails). The records were regenerated on
       70b82b9, whose netlists are the closing run's: ``make sigma`` (300 samples, 6.76 mV), ``make
       records``, ``make yield`` and ``make plots``.
     - Against the margins aimed at, from the closing run: idd 23.2 uA at typ (aim 22, missed), ipd
       68 nA at fast (aim 35, missed; the stretch row's 50 nA is missed too), line 4.87 mV/V at
       slow_hot (aim 4, missed; limit 5), psrr_min 27.1 dB at slow_hot (aim 28, missed; own row 26),
       wake at slow_hot 17.0 us over its 30 samples (aim below 16 us, missed; limit 20). Each stays
       in ``signoff/pending`` (key ``margins``).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 27
     - A 0.5 V dropout or the zero-current state left the core off with EN high: X floated and the
       second stage held PG.
     - high
     - Restart block: current on D1, follower on X, bias preset.
     - ``dropout_restart``, ``ready_dropout``; ``zero_start`` unmet at slow, slow_hot.
