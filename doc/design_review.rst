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
