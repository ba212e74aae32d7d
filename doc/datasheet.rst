plumbvref datasheet
===================

plumbvref is a sub-1 V bandgap voltage reference hard macro on IHP SG13G2 for the always-on domain of an
image sensor that powers its readout down between frames. It gives about 0.66 V, unbuffered, from a 1.1
to 1.32 V supply over -20 to 85 C, draws about 23 uA, and wakes from power-down to 1% of its final output,
with READY high, in 8.7 to 16.3 us at the five corners. There is no trim, so every figure is untrimmed.

The core averages the Vbe of Q1 and a mirrored PTAT voltage through two equal resistor strings, as in
*A bandgap reference for 90nm and beyond* (Figures 5 to 8). Its two diode legs run at an 8:1 emitter
ratio and a current ratio of 32, in a common-centroid 3 by 3 npn13G2 array. A two-stage Miller
amplifier closes the loop, a start-up leg lifts the core out of its zero-current state and then hands
off once, a restart block frees a core that has stopped with EN high, power-down switches cut every leg,
and READY reports that the loop regulates.

Sources of the figures
----------------------

Every figure is tagged with where it comes from:

* **E**: the transistor-level macro with the core extracted from its drawing (capacitance only) and the
  other blocks as schematics with estimated wire loads, 2 pF on VREF.
* **M**: the Verilog-A model, fitted to E runs at the same corner.

No figure below comes from the schematic of the core alone. Run A was made on 2026-12-27 on 6150b0b, and
runs C, E, H, J and K on the same netlists that day. Runs D, F and I were made on 2026-12-26 on 70b82b9,
before the restart block, and were not repeated. The restart block is instanced after every other block,
so their mismatch samples are the same parts, and it stays idle in a wake-up from power-down and in
settled operation; the 50-sample sigma of run A reads 7.21 mV, as before. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 6 60 34

   * - Run
     - Command
     - Figures
   * - A
     - ``signoff run signoff/plumbvref.toml`` in ``.ci/run``, fresh clone of 6150b0b
     - the corner table and the mismatch rows (50 dc samples at typ, 30 wake samples at slow, slow_hot
       and fast_cold, 12 window samples at typ and slow_hot)
   * - C
     - ``signoff sim signoff/plumbvref.toml noise psrr load --samples 0``
     - noise, supply rejection at three frequencies, DC load
   * - D
     - ``make sigma``
     - output sigma over 300 samples and its interval
   * - E
     - ``make records``
     - model agreement and fitted parameters at every corner, supply ramps and dips on the model, one dip
       and the 1 ms ramp on the transistors beside it
   * - F
     - ``make yield``
     - yield estimate on the model
   * - G
     - ``signoff run signoff/plumbvref_core.toml`` in ``.ci/run``, same clone as A
     - DRC, LVS and area of the drawn core
   * - H
     - ``make plots``
     - the plots
   * - I
     - ``signoff sim signoff/plumbvref.toml window --corner slow_hot --samples 100``
     - the spread of the window edges
   * - J
     - ``signoff sim signoff/plumbvref.toml dropout --samples 0 --at vlow=0.3,0.6,0.7,0.8,0.9``
     - READY after supply dropouts to other depths
   * - K
     - copies of the window bench with the push five times slower, and of the wake bench at slow_hot
       with a 10 nA sink and with a sink ramped to 30 nA on VREF, run with ngspice on the decks that run
       A generated
     - the window edges on a slower shift, READY under a DC load

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.1 to 1.32 V
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - CMOS level from the VDD domain. High enables, low powers down. Every power-down lasts at least
       about 1 us (0.80 to 1.18 us over the corners), and an earlier rise of EN waits for it.
   * - VREF
     - output
     - about 0.66 V, unbuffered, about 460 kΩ source. Characterized with 2 pF. Pulled to VSS in
       power-down.
   * - READY
     - output
     - CMOS level. High only while the loop regulates, its held bias has settled and VREF lies within
       about 0.6% of the replica's value, so within 1% of its final value in all but a few parts in a
       hundred and but for about 0.5 us after a supply dropout to 0.8 V at fast_cold (see Wake-up and
       READY). Low in power-down.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.1
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 85
     - C
   * - Load capacitance on VREF (the loop was characterized at 2 pF)
     -
     - 2
     - pF
   * - DC load current on VREF for a shift of at most 1%, at slow_hot (READY falls and stays low at a
       smaller load, once the shift reaches its window edge, see Wake-up and READY)
     -
     - 13
     - nA

Electrical characteristics
--------------------------

The corners are typ (tt, 1.2 V, 27 C), slow (ss with wcs resistors, capacitors and npn, 1.1 V, -20 C),
fast (ff with bcs, 1.32 V, 85 C), slow_hot (ss, wcs, 1.1 V, 85 C) and fast_cold (ff, bcs, 1.32 V, -20 C).
Limits are the specification's. Rows marked (own) are ours.

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 9 9 5 5 5

   * - Figure
     - Limit
     - typ
     - slow
     - fast
     - slow_hot
     - fast_cold
     - Unit
     - Tag
     - Run
   * - VREF
     - 0.60 to 0.75
     - 0.6602
     - 0.6627
     - 0.6577
     - 0.6627
     - 0.6588
     - V
     - E
     - A
   * - Temperature coefficient, box, -20 to 85 C
     - 60 (30 at typ, stretch)
     - 12.6
     - 6.0
     - 15.1
     - 6.0
     - 15.1
     - ppm/C
     - E
     - A
   * - Line regulation, 1.1 to 1.32 V
     - 5
     - 3.60
     - 2.63
     - 3.97
     - 4.87
     - 2.41
     - mV/V
     - E
     - A
   * - Phase margin
     - 55 min
     - 70.8
     - 72.9
     - 68.1
     - 73.0
     - 67.9
     - deg
     - E
     - A
   * - Phase margin, 10 pF on VREF (own)
     - 55 min
     - 76.3
     - 78.3
     - 73.7
     - 76.4
     - 73.9
     - deg
     - E
     - A
   * - Loop crossover
     - 
     - 100
     - 94
     - 108
     - 65
     - 159
     - kHz
     - E
     - A
   * - Lowest supply rejection, 1 Hz to 10 MHz (own)
     - 26 min
     - 31.3
     - 29.3
     - 31.4
     - 27.1
     - 30.8
     - dB
     - E
     - A
   * - Wake-up to 1%, READY high, 2 pF
     - 20
     - 11.4
     - 13.4
     - 9.8
     - 16.3
     - 8.7
     - us
     - E
     - A
   * - Wake-up to 1%, READY high, 10 pF
     - 
     - 29.5
     - 33.4
     - 26.0
     - 33.1
     - 26.2
     - us
     - E
     - A
   * - Start-up from 1 us and 1 ms supply ramps
     - started
     - both
     - both
     - both
     - both
     - both
     - 
     - E
     - A
   * - Supply current, enabled
     - 30 at typ
     - 23.2
     - 18.5
     - 29.8
     - 22.5
     - 24.8
     - uA
     - E
     - A
   * - Supply current, power-down
     - 50 at fast (stretch)
     - 3.6
     - 0.32
     - 68
     - 7.5
     - 7.2
     - nA
     - E
     - A
   * - Model against transistors, -20 to 85 C
     - 3
     - 0.159
     - 0.155
     - 0.223
     - 0.155
     - 0.223
     - mV
     - M
     - A
   * - Model against transistors, wake-up into 2 pF (own)
     - 1
     - 0.000
     - 0.000
     - 0.025
     - 0.000
     - 0.000
     - us
     - M
     - A
   * - Model against transistors, wake-up into 10 pF (own)
     - 1
     - 0.000
     - 0.000
     - 0.025
     - 0.025
     - 0.025
     - us
     - M
     - A
   * - Model against transistors, 60 mV supply step (own)
     - 0.3
     - 0.146
     - 0.111
     - 0.159
     - 0.072
     - 0.128
     - points
     - M
     - A
   * - Three starts agree (own)
     - 1
     - 6e-05
     - 1e-05
     - 1e-05
     - 2e-05
     - 3e-07
     - mV
     - E
     - A
   * - EN dropped for 1 us during start-up, then raised (own)
     - started
     - yes
     - yes
     - yes
     - yes
     - yes
     - 
     - E
     - A
   * - VREF error when READY rises, wake-up (own)
     - 1
     - 0.58
     - 0.47
     - 0.72
     - 0.41
     - 0.41
     - %
     - E
     - A
   * - Worst VREF error while READY is high, wake-up into 10 pF (own)
     - 1
     - 0.19
     - 0.19
     - 0.18
     - 0.09
     - 0.22
     - %
     - E
     - A
   * - VREF error when READY rises, worse supply ramp (own)
     - 1
     - 0.45
     - 0.39
     - 0.53
     - 0.48
     - 0.33
     - %
     - E
     - A
   * - READY in power-down (own)
     - 0.1 V
     - 0.023
     - 0.0027
     - 0.76
     - 0.021
     - 0.067
     - uV
     - E
     - A
   * - Start-up hand-offs per enable (own)
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 
     - E
     - A
   * - Final core current over the hand-off threshold (own)
     - 1.35 to 2.0
     - 1.62
     - 1.82
     - 1.45
     - 1.74
     - 1.46
     - 
     - E
     - A
   * - Lowest regulating supply, VREF within 1% (own)
     - 1.1
     - 1.017
     - 1.052
     - 0.977
     - 0.990
     - 1.032
     - V
     - E
     - A
   * - Worst VREF error while READY is high, slow supply fall (own)
     - 1
     - 0.22
     - 0.15
     - 0.35
     - 0.33
     - 0.17
     - %
     - E
     - A
   * - Worst VREF error, 60 mV supply step in 1 us (own)
     - 1
     - 0.16
     - 0.19
     - 0.13
     - 0.21
     - 0.12
     - %
     - E
     - A
   * - Worst VREF error while READY is high, 1.1 to 1.32 V steps in 1 us (own)
     - 1
     - 0.63
     - 0.61
     - 0.63
     - 0.72
     - 0.58
     - %
     - E
     - A
   * - READY high with VREF outside 1%, same steps (latency)
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
     - us
     - E
     - A
   * - Worst VREF error while READY is high, EN low 20 ns, 200 ns, 2 us (own)
     - 1
     - 0.75
     - 0.66
     - 0.83
     - 0.56
     - 0.47
     - %
     - E
     - A
   * - VREF within 1% and READY high 20 us after those pulses (own)
     - started
     - yes
     - yes
     - yes
     - yes
     - yes
     - 
     - E
     - A
   * - VREF overshoot after those pulses
     - 
     - 1.36
     - 1.26
     - 1.50
     - 0.68
     - 1.20
     - %
     - E
     - A
   * - Off time after a 20 ns EN low pulse (own)
     - 0.75 to 1.25
     - 0.96
     - 1.02
     - 0.94
     - 1.18
     - 0.80
     - us
     - E
     - A
   * - Worst VREF error while READY is high, 1.05 V dip for 2 us (own)
     - 1
     - 0.61
     - 0.16
     - 0.86
     - 0.27
     - 0.78
     - %
     - E
     - A
   * - VREF within 1% and READY high 150 us after a 0.5 V supply dropout of 20 us, EN held high (own)
     - started
     - yes
     - yes
     - yes
     - yes
     - yes
     - 
     - E
     - A
   * - Worst VREF error while READY is high, from the supply's return after that dropout (own)
     - 1
     - 0.44
     - 0.43
     - 0.41
     - 0.35
     - 0.33
     - %
     - E
     - A
   * - READY low, from the start of that dropout
     - 
     - 32.2
     - 34.4
     - 29.6
     - 35.0
     - 28.7
     - us
     - E
     - A
   * - Start from the zero-current state with EN high, PB at VSS and at VDD (own, unmet at slow and
       slow_hot)
     - 20
     - 16.8, 18.2
     - 22.0, 25.0
     - 14.0, 14.4
     - 22.0, 23.4
     - 12.3, 13.2
     - us
     - E
     - A
   * - Worst VREF error while READY is high, EN tied high, 10 us to 1 ms ramps (own)
     - 1
     - 
     - 0.40
     - 
     - 0.52
     - 
     - %
     - E
     - A
   * - Upper window edge, VREF pushed by a current ramped at about 1 nA/us (own)
     - 0.4 to 0.8
     - 0.67
     - 0.70
     - 0.65
     - 0.71
     - 0.65
     - %
     - E
     - A
   * - Lower window edge, VREF pulled by a current ramped at about 1 nA/us (own)
     - 0.4 to 0.8
     - 0.59
     - 0.62
     - 0.57
     - 0.64
     - 0.55
     - %
     - E
     - A
   * - Started from the operating point with EN high (own, unmet)
     - started
     - no value
     - no value
     - no value
     - no value
     - no value
     - 
     - E
     - A
   * - Output noise density at 10 Hz
     -
     - 5.45
     - 5.27
     - 5.76
     - 6.42
     - 4.63
     - uV/√Hz
     - E
     - C
   * - Output noise density at 1 kHz
     -
     - 731
     - 700
     - 776
     - 895
     - 600
     - nV/√Hz
     - E
     - C
   * - Output noise density at 100 kHz
     -
     - 379
     - 340
     - 429
     - 389
     - 334
     - nV/√Hz
     - E
     - C
   * - Output noise, 10 Hz to 10 MHz
     -
     - 198
     - 181
     - 219
     - 220
     - 178
     - uV rms
     - E
     - C
   * - Supply rejection at 100 Hz
     -
     - 48.8
     - 54.7
     - 50.4
     - 44.8
     - 53.0
     - dB
     - E
     - C
   * - Supply rejection at 10 kHz
     -
     - 35.7
     - 36.8
     - 36.6
     - 33.6
     - 39.5
     - dB
     - E
     - C
   * - Supply rejection at 1 MHz
     -
     - 31.7
     - 32.3
     - 31.5
     - 32.1
     - 31.1
     - dB
     - E
     - C
   * - Lowest supply rejection, 1 Hz to 10 MHz (own)
     - 26
     - 31.3
     - 29.3
     - 31.4
     - 27.1
     - 30.8
     - dB
     - E
     - C
   * - VREF shift per nA of DC load
     -
     - 0.461
     - 0.505
     - 0.419
     - 0.510
     - 0.414
     - mV/nA
     - E
     - C
   * - Source resistance at VREF
     -
     - 461
     - 505
     - 419
     - 510
     - 414
     - kΩ
     - E
     - C

The noise comes from ``.noise`` on the operating point of a settled start (ngspice's devices are silent
in a transient), integrated from 10 Hz to 10 MHz, where the 2 pF load has long rolled it off. Below 1 kHz
it is flicker noise of the amplifier and mirrors. The supply rejection is least near the loop's
crossover: 31.3 dB at typ and 27.1 dB at slow_hot (run C). The DC load figures come from
two macros of one run, one with a 10 nA sink on VREF, so they hold without mismatch only.

Mismatch
--------

The locked row holds the output sigma at typ to 8 mV over 50 fixed-seed samples. We also ran 300 samples,
because 50 samples give a sigma only to within about -16% and +25% at 95% confidence.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 10 10

   * - Figure
     - Value
     - 95% interval
     - Tag
     - Run
   * - Output sigma at typ, 50 samples (row sigma, limit 8 mV)
     - 7.21 mV
     - 6.0 to 9.0 mV
     - E
     - A
   * - Output sigma at typ, 300 samples
     - 6.76 mV
     - 6.26 to 7.35 mV
     - E
     - D
   * - Mean VREF of the 300 samples
     - 0.6607 V
     -
     - E
     - D
   * - Wake-up at slow, 30 samples (row wake_mismatch)
     - 30 of 30 started, 13.0 to 19.8 us
     -
     - E
     - A
   * - Wake-up at fast_cold, 30 samples (own)
     - 30 of 30 started, 8.5 to 12.8 us
     -
     - E
     - A
   * - VREF error when READY rises at slow_hot, 30 samples (own)
     - 0.34 to 0.50%
     -
     - E
     - A

The plan's budget, from the kit's mismatch cards by hand, put the sigma at 7.1 mV:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Contributor at typ
     - Budget
   * - Q1 area (it moves both the PTAT and the Vbe term)
     - 6.6 mV
   * - Q0 group
     - 1.8 mV
   * - Amplifier offset, 0.6 mV sigma
     - 1.4 mV
   * - MO to MB ratio, 0.5% sigma
     - 1.3 mV
   * - Resistor ratios
     - 0.5 mV
   * - Root sum of squares
     - 7.1 mV

The 300-sample sigma of 6.76 mV (run D, on the present macro) lies just below the budget of 7.1 mV,
which is inside its 95% interval, so the budget holds as an estimate. Q1 dominates, since the kit varies each npn's area by 10% whatever its
size. Only a trim would reduce it much.

Wake-up and READY
-----------------

.. figure:: wake.png

   Wake-up from power-down at typ (E, run H).

The start-up leg injects current into the core from the EN edge until a copy of the core current passes
its threshold, near 60% of the final current, and then hands off once. The loop settles the rest. READY
is decided on VREF itself. An unloaded replica of the output leg, two PG copies of MO into R1 and the
bridge at half scale, shows where VREF is heading at the present core current, and two comparators hold
READY low unless VREF lies within about 0.6 to 0.7% of it on either side. Both window taps are resistor
ratios on the replica, so the edges do not move with the core current over temperature. Once VREF has
left the window, each comparator's reference moves to a return tap about 0.08% further in, which gives
the flag its hysteresis. READY also needs the core current past the hand-off, VA - VB within about 10 mV
either way, amplifier headroom, and the amplifier's held bias within about 24 mV of NT, all for about
1 us (a resistor into a capacitor, 0.76 to 1.2 us over the corners), and falls at once when any of them
drops. READY is low in power-down, since its last gate takes the power-down signal.

The window edges are measured by pushing VREF up and pulling it down after a settled wake-up and a 60 us
hold, with 1.2 V ramped in 25 us through 50 MOhm, about 1 nA/us, which moves VREF by about 0.07% a
microsecond. They read 0.65 to 0.71% (upper) and 0.55 to 0.64% (lower) at the five corners, and over 12 mismatch samples
each at typ and slow_hot the upper edge reads 0.41 to 0.77% and the lower edge 0.47 to 0.86%, with no fall of READY during the hold (run A). Over 100 samples at
slow_hot (run I) the upper edge read 0.70% on average with a sigma of 0.149% (0.31 to 1.05%) and the lower edge 0.65% with 0.139% (0.30 to 0.93%), with no fall of READY in any hold. Seven of 96 upper edges lay above 0.95% and four above 1.0%, so in about 4% of parts READY stays high with VREF up to 1.05% above its final value. Samples 54, 70, 75 and 92 of that run stopped with 'timestep too small' at the 50 ns step it ran with, and gave no edge; rerun at 25 ns, the step the window bench now takes, their edges lay between 0.33 and 0.94%. The edges' spread comes mostly from MO against the replica's copies, 0.142%
of VREF from MO alone, so the 0.12% of sigma that the plan aimed at is not reached (``signoff/pending``,
key ``window_sigma``). The comparators answer that ramp about 0.5 to 0.8 us late, so these are edges on a
moving VREF and lie further out than the static ones. A slower shift meets READY's edges sooner: with the
push five times slower the edges read 0.53 to 0.57% (upper) and 0.48 to 0.50% (lower) at the five corners
(run K).

A DC load on VREF shifts it by about 0.5 mV/nA (see the table), and READY falls once that shift reaches
the window edge, so READY can stay low at a load that the operating conditions allow. At slow_hot a
wake-up with a steady 10 nA sink on VREF settled VREF 0.77% below its unloaded value and READY never rose,
and a sink ramped from 0 to 30 nA over 150 us after a settled wake-up took READY low with VREF 0.50% below
its settled value and 7.1 nA flowing (run K).

At slow VREF overshoots its final value by about 0.7% after the hand-off, and the replica, which follows
the core current within a few hundred nanoseconds, settles before VREF does. In parts whose upper edge lies
close to VREF READY can then rise, fall as the replica settles, and rise again once VREF is inside. VREF
stays within 1% through that. The slowest of the 30 wake-up samples at slow takes 19.7 us (run A).
With 10 pF on VREF READY waits for VREF, and VREF's worst error while READY is high is at most
0.22% (run A).

Every power-down lasts at least about 1 us, set by ten rppd units into a 0.89 pF MIM capacitor. After a
20 ns EN low pulse the off time reads 0.96, 1.02, 0.94, 1.18 and 0.80 us at typ, slow, fast, slow_hot and fast_cold (run A). A
short EN low pulse is stretched to that time, and the macro then restarts from the same state as after a
long power-down, with VREF pulled to VSS. After EN pulses of 20 ns, 200 ns and 2 us VREF's worst error
while READY is high is at most 0.83%, and VREF is within 1% with READY high 20 us after EN returns
at every corner (run A).

A self-biased core can stop with EN high, for example when the supply drops out, and then VA and VB sit
near VSS, the amplifier's input pair carries nothing and its second stage holds PG up against the
injector. The restart block frees it. Once the start-up's copy of the core current has stayed below its
threshold for 1.0 to 4.1 us with the amplifier's headroom good, a current on the amplifier's load diode and
a follower on X let go of PG, and the amplifier's bias is preset as at an enable edge. A wake-up from
power-down hands off within 1.5 us and never uses it. After the supply drops to 0.5 V for 20 us with EN
held high, VREF is within 1% and READY high 150 us after the supply returns at every corner, READY comes
back 28.7 to 35.0 us after the dropout began, and VREF's worst error while READY is high from the supply's
return is at most 0.44% (run A). The model's records of the same dip give READY low for 29.8 to 36.3 us
(run E). While the supply falls at 0.6 V/us READY stays high for about 0.1 us after VREF has left 1%, with
VREF up to 1.6% low at slow, which is READY's latency on so fast a fall.

After dropouts of 20 us to 0.3, 0.6, 0.7, 0.8 and 0.9 V READY's worst error from the supply's return is
at most 0.78%, except at fast_cold after 0.8 V, where READY was high for about 0.5 us with VREF 3.13% low
while the loop was still recovering (run J). The replica follows PG, and the VA - VB window is READY's only
sign of a loop that is still moving. This is open (``signoff/pending``, key ``ready_dropout_depths``).

From the zero-current state with EN high (every node at VSS but PG and either PB or the ready filter's
capacitor at VDD) the macro starts at every corner. VREF is within 1% with READY high 12.3 to 18.2 us in
at typ, fast and fast_cold, and after 22.0 to 25.0 us at slow and slow_hot, where the own row's 20 us is
missed (run A, ``signoff/pending``).

PG follows VDD above the loop's crossover, because the amplifier's tail and second-stage sink are
mirrored from BIAS, a copy of NT behind a low-pass near 7 kHz, and no longer pull PG with the supply.
Through a 60 mV supply step in 1 us VREF stays within 0.21% of its settled value. Through steps
across the whole range, 1.10 to 1.32 V and back in 1 us, VREF's worst error while READY is high is
at most 0.72%, and READY's latency, the longest time it stays high with VREF outside 1%, reads
0 us, because VREF itself stays within 1%. The lowest supply rejection from 1 Hz to 10 MHz is 27.1 to 31.4 dB over the corners (run A).

.. figure:: brownout.png

   A slow supply fall to 0.75 V and back at typ (E, run H).

Below the lowest regulating supply (0.98 to 1.05 V, see the table) VREF follows the supply down, and READY
is low. When the supply hold engages on the way down (at 1.00 V at typ) the start-up leg kicks the core
and VREF jumps by up to 92 mV for about 7 us. When it releases on the way up (at 1.01 V) VREF dips by
82 mV. READY is low through both.

Temperature, loop and supply rejection
--------------------------------------

.. figure:: tempco.png

   VREF against temperature at the five corners (E, run H). Slow and slow_hot share their process and
   supply and so their curve, and so do fast and fast_cold.

.. figure:: loop.png

   Loop gain at typ, from Tian's double injection at the amplifier output (E, run H).

.. figure:: psrr.png

   Supply rejection at typ (E, run H).

Simulating the macro in a chip
------------------------------

The transistor netlists are ``netlist/plumbvref.sp`` (top cell ``plumbvref``, ports VDD VSS EN VREF READY)
and one file a block. ngspice's operating point of this macro is fragile, so a chip-level simulation
should not depend on one:

* Start from zero with the supply ramped in about 1 us and ``uic``, EN low, and raise EN after the ramp.
  The tempco, dc, loop and psrr benches start this way at every corner.
* A deck that solves the operating point with EN already high finds no solution by Newton, gmin
  stepping or source stepping at any of the five corners, and the npn's thermal node receives NaN.
  ngspice then falls back by default to a 10 us transient from zero at full supply. That fallback
  started the macro at typ, slow, fast and fast_cold (VREF within 1% and READY high 20 us later, ENB
  below 33 uV) and stopped with 'timestep too small' in a core npn at slow_hot. The enable latch has a
  single solution with EN high, and the core's zero-current state is no longer one with EN high: the
  restart block leaves it at every corner (the zerostart bench), so a solve that converges should find the
  macro on. No such solve was made here, since none converges. The power-down operating
  point (EN low) solves at most corners and temperatures, but failed with 'timestep too small' at single
  temperatures of slow and slow_hot (design notes, power-down operating point).
* Where EN must be high from the start, hand back an operating point from a settled transient as
  ``.nodeset``, as the dc and loop benches do.
* Use the options the benches use, ``reltol=1e-4 method=gear rshunt=1e13 trtol=3 gmin=1e-13``, and one
  thread a run, and add ``abstol=1e-11`` for wake-ups, EN pulses and restarts from zero current. Without them, runs stopped with 'timestep too
  small' in a core npn while a window comparator switched (design notes, numerical stops on a slow
  ramp). The benches cap the time step at 25 ns for wake-ups and restarts after a dropout, at 20 ns for
  the start from the zero-current state with EN high, and at 50 ns elsewhere; at 50 ns three of
  60 wake-up samples and four of 100 window samples stopped the same way (design notes, the sign-off's cost). The stops move with the
  options and the step, so a deck that differs from ours may meet one elsewhere.
* Where the macro only needs to give VREF and READY to other blocks, use the Verilog-A model below,
  compiled with OpenVAF. It has one operating point at every corner and runs far faster.

The behaviour with EN low at time zero comes from a scratch deck run with ``signoff sim`` at slow_hot and
typ on 2026-12-25, and that with EN high from the enabled bench and a copy of it with the fallback on, at
the five corners on 2026-12-26 (the copy on the macro before the window pairs' loads were widened).

Verilog-A model
---------------

``model/plumbvref.va`` models the macro with the ports VDD, VSS, EN, VREF and READY. Its unloaded
internal value is the bridge of the Vbe term and the PTAT term with a supply transfer,

    V_reg = k Vbe(T) + V_P(27 C) + S (T - 27 C) + H(s) (VDD - VDD_corner),

    H(s) = (line + h s tau_s) / (1 + s tau_s),

with k = 2 R1 / (2 R1 + R2) = 0.52 from the unit counts, Vbe(T) the parabola through Q1's Vbe at -20, 27
and 85 C, and the PTAT term a straight line of slope S through the three points. H(s) is the line
regulation at DC and h above the pole 1/tau_s, where the loop no longer holds VREF. Below the regulating
supply V_reg follows VDD less a headroom, through a knee 10 mV wide. A wake state w follows the
continuous enable through one pole, tau_wake, and the core's value is w V_reg, so a supply step reaches
VREF without waiting for the wake pole. While VREF lags, the loop drives the core current, and the
replica with it, above that value,

    V_rep = w V_reg + g (w V_reg - VREF),

and VREF is fed from V_rep through the output leg's r_out (1 + g). VREF therefore follows w V_reg
through r_out times the load, while the replica leads VREF by (1 + g) times its lag. The model uses
``ddt`` only, no events.

READY decides as the macro's ready block does. The window holds while VREF lies within 0.6% of V_rep on
either side, the amplifier has headroom (V_reg less its limited value within 0.6% of V_reg) and w is past
the share at which the start-up hands off. READY rises ready_filter after the window holds, through a
flag with a time constant of ready_filter / ln 2, and falls within 5 ns when any condition is lost. The
VA - VB window of the ready block is not modelled, because in every wake-up it is met before the replica
window.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Parameter
     - Fitted from (E, at the same corner)
     - Model bench run
   * - vbe_cold, vbe_room, vbe_hot, ptat_room, ptat_slope
     - VA and VREF after a wake-up at -20, 27 and 85 C
     - fit
   * - ready_filter
     - the time from RAW's last rise to READY's rise into 2 pF
     - wake
   * - tau_wake, r_out, overdrive (g)
     - together, so that the model's window holds when RAW last rises into 2 pF and into 10 pF, and its
       VREF enters 1% when the transistors' does into 10 pF
     - wake, wake_10p
   * - ready_started
     - 1 - exp(-t_KICK / tau_wake), t_KICK the time from EN to KICK's fall into 2 pF
     - wake
   * - idd, ipd
     - the supply currents of the 2 pF wake-up
     - wake
   * - line, supply_high (h), tau_supply (tau_s)
     - the transfer from VDD to VREF into 2 pF from 1 Hz to 10 MHz, on an operating point handed back
       from a wake-up. line is the transfer at 1 Hz. h and tau_s fit the magnitude, with the output pole
       r_out times 2 pF divided out, weighted by the magnitude squared
     - supply
   * - ready_window
     - not fitted: 0.6%, REPHI and REPLO of the ready block
     -
   * - v_headroom
     - the lowest regulating supply of the brownout bench (records only)
     - brownout bench

The model bench ``model`` then runs the model and the transistors side by side at its corner. It
prints the largest VREF difference over twelve temperatures from -20 to 85 C (``error_mv``), the
difference of the wake-up times into 2 and into 10 pF (EN edge to the later of VREF inside 1% for good
and READY's last rise, as the wake bench measures it), and the difference of the worst VREF error after
a 60 mV supply step in 1 us towards the inside of the supply range and back (1.10 to 1.16 V at slow and
slow_hot, 1.20 to 1.26 V at typ, 1.32 to 1.26 V at fast and fast_cold), with the raw figures of both.
``make model CORNER=slow_hot`` runs it at one corner. The wake pole, the output pole and the overdrive
come from the same two wake-ups, so the two wake-up differences check the fit and the compiled model
rather than predict. VREF's 1% settling into 2 pF is not fitted, and the bench prints it for both
(``vref_settle_2p_us``, ``model_vref_settle_2p_us``).

The first table below gives the fitted parameters at each corner. The supply-ramp and supply-dip records
after it are too long for CI and run on the model, with the lowest regulating supply at each corner from
the brownout bench of the same run (E). One dip and one ramp at typ also run on the transistors, beside
the model.

.. include:: model_records.rst

Yield estimate
--------------

.. include:: model_yield.rst

No sample failed, so the estimate can say no more than its bound. The nearer edge of the window lies
9.0 sigma below the mean VREF at typ (0.6608 V with 6.77 mV), and the 20 us limit 5.4 sigma above the mean
wake-up at slow (13.65 us with 1.179 us). The wake-up samples are not normal, though: 29 of 30 lie between
13.0 and 13.9 us, and sample 29 takes 19.8 us in run F, 0.2 us from the limit, so a normal spread fitted
to them says less about the tail than its bound suggests.

Area
----

The drawn core (npn array, resistor array and pMOS mirror) measures 74.3 by 233.3 um, 17,325 um²
(E, run G), against the plan's 0.025 mm². It passes both kit DRC decks and LVS. The other blocks are not
drawn. Before the replica READY, the bias hold and the enable latch they were estimated at about
17,600 um² from their device areas (39 rppd units, 3,400 um² of MIM capacitors including margins, about
780 um² of MOS gate area taken three times for diffusions and spacing, and a few kit logic cells, with a
third added for wiring). These additions bring about 20 more rppd units (the replica's 25 half-length
units and the preset leg's eight) and about 1,600 um² more of MIM capacitors (the bias hold's 3 pF,
less the smaller ready filter). At the same allowances that is roughly 9,000 um² more, so the macro is now
estimated at 0.044 mm² against the plan's 0.05 mm². The estimate will be replaced by the drawing.

.. figure:: layout.png

   The drawn core (``make picture``).

Caveats
-------

* Q0 runs near 60 nA a device at about 0.53 V (0.42 V at fast, 85 C), below the npn13G2 card's stated Vbe
  range of 0.65 to 0.96 V. The temperature coefficient and VREF figures rest on the card's Gummel data
  extrapolated there.
* The noise is from ``.noise`` at the operating point. ngspice has no noise in a transient, so nothing here
  shows how noise moves READY's timing.
* The DC load and noise figures hold without mismatch only.
* The model's supply transfer is one pole-zero pair fitted to the magnitude of the supply rejection, so
  it reproduces the worst error of a 60 mV step within 0.3 points but not the peaking near the loop's
  crossover. It does not show the supply hold's kick during a supply fall.
* The model's wake pole, output resistance and overdrive are fitted to the same wake-ups into 2 and 10 pF
  that its wake-up rows compare, so those rows show that the fit holds. VREF's own settling into 2 pF,
  which the fit does not read, differs from the transistors' by up to about 2.7 us (slow_hot, run E), because the
  transistors' VREF overshoots after the hand-off and one pole cannot follow that.
* The model's READY does not include the VA - VB window, which in every wake-up is met before the replica
  window, and its headroom condition is a 0.6% deficit where the macro's trips about 30 mV of VDD above
  the loop's limit, so on the 1 ms ramp the model's READY rises with VREF 0.79% off against 0.03% on the
  transistors (run E).
* The yield estimate takes the spreads as normal, from 300 and 30 samples (run F), though the wake-up
  samples at slow are not normal (see Yield estimate).
* READY's window is not inside 1% in every part. Over 100 samples at slow_hot (run I), four of 96 upper
  edges lay above 1.0% (at most 1.05%), so in about 4% of parts READY can stay high with VREF just over 1%
  above its final value.
* The model's READY window is 0.6% either side of the replica, where the transistors' nominal edges read
  0.65 to 0.71% (upper) and 0.55 to 0.64% (lower) (run A), on VREF moving at about 0.07%/us.
* READY is not honest after every supply dropout with EN held high. After a dropout to 0.8 V for 20 us at
  fast_cold it was high for about 0.5 us with VREF 3.13% low (run J).
* From the zero-current state with EN high the macro needs up to 25.0 us to have VREF within 1% with
  READY high (slow, run A), against 20 us for a wake-up from power-down.
* The model has no zero-current state and no restart, so it cannot show a core that stops with EN high.
