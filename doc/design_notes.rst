Design notes
============

These are the design failures met while bringing the macro up, each with its cause and fix. Every
figure comes from ``signoff sim signoff/plumbvref.toml BENCH --corner CORNER`` or from a scratch run of
the same decks where a variant was tried, on 2026-12-25. The sections up to the R1 sweep were run on the
schematic netlists. Later sections were run with the core extracted from its drawing where they say so.

Line regulation from the stage-current ratio
--------------------------------------------

The first amplifier took its tail from a PG copy, as in the plan, and its second-stage sink from NT.
Line regulation at typical was 7.7 mV/V against the limit of 5. NT comes from a resistor to VDD, so the
sink rose by about 25% over the supply range while the tail stayed put. The first stage has a gain of
only about 55, because the long nMOS pair has a low output resistance in this model, so the 25 mV that
X had to move appeared as 0.45 mV of offset. With an ideal sink the line regulation fell to 1.5 mV/V.

We mirror the tail from NT as well, so both stage currents move together and the systematic offset
stays put. Line regulation is now 3.3, 2.4 and 3.7 mV/V at typ, slow and fast.

Crossover and slewing
---------------------

The plan expected a Miller capacitor of a fraction of a picofarad. The core's gain from PG to
VB - VA is about gm(MB) R0, so a 0.2 pF capacitor with a 1 uA tail put the crossover at 900 kHz,
above the VB and VREF poles, with a negative phase margin. We cut the tail to 60 nA and use 3 pF in
series with 200 kΩ, which puts the crossover at 87 to 107 kHz with 70 to 77 degrees of margin.

With the second-stage pMOS at 256 um², X lagged PG at wake-up by the capacitive divider of the Miller
capacitor and that gate. PG fell 80 mV below its final value, VREF overshot by 9%, and the first stage
needed 4 us to slew back at 60 nA into 3 pF. READY rose with VREF 9% high. The second-stage pMOS is now
16 um by 4 um with the same W/L ratio to the load, X follows PG, and VREF no longer overshoots
(0.06% from its final value when READY rises at typical).

The load's W/L sets where X sits. At a W/L of 1/4 the first stage needed X 80 mV below D1, which is
1.6 mV of systematic offset. A load of 1 um by 16 um brings it under 0.1 mV.

Operating point and sweeps
--------------------------

ngspice's gmin stepping fails on this loop at every corner, and source stepping at some. The operating
point then fell back to a transient of the macro's start-up from an all-zero state (``optran``), which read
the loop gain about 0.6 dB low and the phase margin about 1 degree high at slow. At slow_hot (ss, 1.1 V,
85 C) even the 200 us fallback stopped with 'timestep too small', so ``vref_corners``, ``pm`` and
``dc_starts`` had no figure there. Where source stepping did converge, it ramped the three macros of the
dc bench along one path and ignored their nodesets, so ``dc_starts`` read solver noise (1.5e-5 mV) and
could not have seen a second operating point.

The dc and loop benches now take the operating point from a settled transient and solve it again:

* The transient pass settles each start from its own initial state. It starts from zero with the
  supply ramped in 1 us (``uic``), because an operating point solved with PG forced failed at slow once
  the core was extracted. In the dc bench the first macro wakes from power-down when EN rises at 4 us,
  and the other two have EN high with PG held at VSS (every mirror fully on, where the old PG-following
  sink latched) or at VDD (the core's zero-current state) by a test switch until 3 us. All run free to
  50 us. The loop bench wakes its two copies.
* ``wrnodev`` writes the last point of every node, the deck turns each line but QB's into a ``.nodeset``, and it
  sources a second deck that holds these nodesets and includes the run's own deck again.
* The operating point pass solves by Newton from the nodesets, with gmin stepping where Newton stalls.
  Source stepping and the transient fallback are turned off (``optran`` with a step of 0), so a failed
  solve is an ngspice error and the run gives no figure.
* The transient runs on KLU and the operating point on Sparse, because KLU refuses nodesets on some
  nodes of the handback. With extracted cores this halved the dc bench's time (55 s against 133 s at
  typ on one core).
* A start whose solution lands more than 0.1 mV from where its transient ended (another solution, or
  a start that had not settled) prints failing values.

A start that latched or stayed at zero current would settle there, and its operating point would be
solved there, so it shows up in ``dc_starts`` as a disagreement. The transient uses 10 ns steps, because
50 and 100 ns steps stopped with 'timestep too small' on the npn's thermal node at slow_hot and
fast_cold. Nodesets on the top cell's nets alone did not converge at slow_hot, and neither did the full
set without the npn thermal nodes, so every node is handed back but QB (below).

At fast (ff, 85 C) the solve failed on the extracted core. Newton ended with every printed node voltage
equal to where the transient ended and the iteration count exhausted, and gmin stepping then met a NaN
in the npn's self-heating and singular rows. The failure needed ff and a temperature above about 75 C
(a single macro converged at 27, 60 and 75 C and failed at 80 C and above, at 1.2 V as at 1.32 V), and
it remained with the npn's self-heating off, with the kit gates of the ready block removed, with
``rshunt`` at 1e12 or 1e9 ohm, and with reltol 1e-2, abstol 1e-8, vntol 1e-4 or itl1 at 1000 (scratch
runs of the generated deck).

Cause: the nodeset on QB, the node of the eight Q0 units. Scratch runs of the generated deck with one
macro, each leaving out one group of the core's nodesets, converged only when QB's was left out; with
QB's nodeset at the transient's value to ten digits, at 0.4209, 0.43 or 0.40 V, Newton failed the same
way. Rounding of the handed-back values is therefore not the cause, and why the nodeset keeps Newton
from converging on this node is not known. Fix: the handback writes no nodeset for QB; every other node
keeps its own. Leaving out all of the core's internal nodes had also solved fast, but then Newton
diverged at slow_hot. With this, ``signoff sim signoff/plumbvref.toml dc loop --samples 0``
(2026-12-25) solved at all five corners: VREF 0.6575 V at fast, the three starts within 1.3e-7 mV, and
the loop 70.0 degrees at 107 kHz.

With the new operating point the loop reads at typ the same figures as the source-stepping solution of
the old bench (73.06 degrees, 100.7 kHz, 70.96 dB), and at slow 75.6 degrees and 94.9 kHz, as the
scratch Newton restart had found.

For a while the npn13G2's self-heating was switched off, because its thermal node stopped the operating
point at slow -20 C before the fallback was in place. It is on again, as the kit intends, and the
handback above carries its thermal nodes. Q1 dissipates about 12 uW and heats by about 0.02 K.

A DC sweep of temperature or supply gave results that depended on the step and on the solver options
(between 13 and 44 ppm/C at slow for one netlist), because its continuation settles on different
solutions of the resistor chains. Adding ``rshunt`` made this worse and was dropped. The tempco bench
is now a wake-up at each of twelve temperatures, and the line bench a supply staircase in one
transient. The staircase first held each 20 mV step for 10 us, but VREF takes about 15 us to settle within
1 uV after a step, so the readings still carried up to 0.2 mV of the step's transient and the figures were
off by up to 0.4 mV/V. Each step is now held for 20 us, and both benches set their figure to 999 when the
last 2 us of a reading move by more than 20 uV from the 2 us before. The loop bench takes both injections in one AC run on two copies, because the second
operating point after ``alter`` did not converge at slow.

Zero-current state with EN high
-------------------------------

With the starts of the dc bench solved from their own transients, 3 of 50 mismatch samples at typ
(samples 22, 40 and 48 of ``signoff sim signoff/plumbvref.toml dc --corner typ --samples 50``) did not
start from PG held at VDD with EN already high. After 100 us PG was still at 0.99 to 1.02 V and VREF at
9 to 24 mV, while the wake-up from power-down in the same runs started normally. In sample 40 VA and VB
sat at 26 and 10 mV, so the amplifier's input pair was off and nothing defined X, which rested at
0.72 V. The second-stage pMOS then held PG up with 0.48 V of gate drive against the injector, which was
on (KICK high, NT at 0.24 V). In a wake-up from power-down X starts at VDD from its parking device, so
this state is only reached with EN high, for example after a supply dip that stops the core.

Later changes (the PTAT hand-off, the supply hold, the extracted core) made those 50 samples start, and
the state was taken as removed. It was not. On 2026-12-27 two benches of their own showed it on the macro
of 0df65ad's netlists (``signoff sim signoff/plumbvref.toml dropout zerostart --samples 0``):

* ``dropout``: after a settled wake-up the supply falls to 0.5 V in 1 us, stays there 20 us and returns in
  1 us, with EN from two kit inverters on the macro's rail, so EN stays high. At slow and fast_cold VREF
  sat at 40 mV and READY low 150 us after the supply returned.
* ``zerostart``: EN high, the supply at its full value from t = 0, and every node at VSS but PG and either
  the start-up reference's PB or the ready filter's capacitor at VDD. No corner started within 60 us.

The cause is the one found in sample 40. With VA and VB near VSS the input pair carries nothing, X rests
near the load diode D1 (0.60 V on a 1.1 V supply at slow), and the second stage holds PG at 0.76 V with
more current than the injector's 2.5 uA can pull. A wake-up from power-down never meets the state, since
X starts at VDD from its park, and the dc bench's held start ramps the supply from zero, so X rises with
VDD. At typ, fast and slow_hot the dropout recovered by itself, but at fast READY came back with VREF
1.38% off. The dip had left BIAS about 28 mV below NT, just inside the preset's detector threshold,
and as BIAS crept back on the hold's pole the second stage's sink current moved with it, so the input
pair had to carry X's Miller current at an offset of several millivolts.

The fix is a restart block, ``plumbvref_restart``. CORELOW rises once the start-up's copy of MB has stayed
below its threshold for 1.0 to 4.1 us (a quarter-size copy of the reference mirror into 0.1 pF), which is
longer than the hand-off of a wake-up (0.7 to 1.5 us after the enable edge), so a wake-up from power-down
is unchanged at every corner. While CORELOW and HEADOK are high, one NT unit (0.3 uA) pulls D1 down, the
load mirror lifts X, and an nMOS follower lifts X from VSS, so the second stage lets go of PG and the
injector starts the core. CORELOW also pulls the preset's detector node low, so BIAS is preset to NT as at
an enable edge. The block is instanced after every other one in the top cell, because ngspice draws the
mismatch of each device in the order the netlist expands: with the same devices placed inside the
amplifier and the start-up, every later device drew new values, and the sign-off's 12 slow_hot window
samples then held a part whose upper edge read 0.97% and its 12 typ samples one whose READY fell once in
the 60 us hold. Those parts are the window's known spread (``signoff/pending``, key ``window_sigma``).

Three further faults were met on the way:

* With the restart gated by SENSE alone, a 1 ms supply ramp at slow with EN tied high stopped with
  'timestep too small' at 0.75 ms. Below the regulating supply the core is starved rather than stopped,
  SENSE swung between 0.04 and 0.6 V every 20 to 40 us, and the start current and the preset toggled
  with it. HEADOK is low there, and the supply hold already keeps the injector on, so the start current
  and the follower now also need HEADOK.
* The preset was first fired by KICK, which also rises in a brownout when the supply hold engages, and
  the brownout at fast then stopped with 'timestep too small' at that moment. A preset also fired by the
  ready block's HEADLOW stopped the brownout at fast_cold in the same way, so neither was kept.
* A direct pMOS pull-up on X, gated by SENSE, started the zero state but sped up the wake-up from
  power-down, and VREF's error when READY rose at fast went from 0.71 to 0.98%. A weak (20 nA) one did
  not start within 60 us, and SENSE's level, about 0.1 V below VDD once the core runs, left its switch
  leaking enough to move VREF by 0.43% at fast. Both were taken back.

The own rows ``dropout_restart`` and ``ready_dropout`` (the 0.5 V dropout, READY's worst error counted
from the supply's return, since the fall itself is READY's latency) are met at every corner. The own row
``zero_start`` asks the zero-state start to have VREF within 1% and READY high 20 us into the transient.
It is met at typ, fast and fast_cold and missed at slow and slow_hot (22 to 25 us), because from the
moment the injector hands off the loop still needs about 12 us, as in a wake-up, and the reference's
own start, the delay and the Miller capacitor take the rest. A larger start current shortened it and
raised VREF's error when READY rose to 0.94% at slow. The row stays unmet in ``signoff/pending`` with its
three attempts in ``signoff/attempts``.

READY is not yet honest after every dropout. After dropouts of 20 us to 0.3, 0.6, 0.7, 0.8 and 0.9 V
(``signoff sim signoff/plumbvref.toml dropout --samples 0 --at vlow=0.3,0.6,0.7,0.8,0.9``) READY's worst
error counted from the supply's return is at most 0.78% at every corner and depth but one: at fast_cold
after 0.8 V READY was high for about 0.5 us with VREF 3.13% low, while VA - VB still read 9 mV and the
replica, which follows PG, 2.4% low. The VA - VB window (about 10 mV, 3.5% of VREF) is READY's only sign
of a loop that is still moving, and it is too wide for that. Before the restart block the macro read
1.49% and 1.22% at fast after 0.6 and 0.7 V. The case is listed in ``signoff/pending`` (key
``ready_dropout_depths``).

The restart's devices also moved the solver's path. In the sign-offs run while it was added, single runs
stopped with 'timestep too small' in a core npn: dc samples 4, 29 and 32 at typ, the held starts at slow,
three wake-up samples at slow, the 1 us ramp at slow, the window bench at slow_hot and one zero-state
start, each in one sign-off and not in the next. With gmin at 1e-13 in every run (a tenth of ngspice's
default), the dc bench's currents converged to 10 pA as the wake bench's are, and the zero-state start
stepped at 20 ns, a whole ``signoff run signoff/plumbvref.toml`` and a rerun of the dc and zerostart
benches ran without a stop. The dropout bench stepped at 20 ns after an earlier cut of the restart had
stopped there at 25 ns; the present netlist runs it at 25 ns at every corner, and it steps at 25 ns as the
wake bench does.

Power-down current
------------------

At fast 85 C the macro drew 95 nA in power-down against the stretch row's 50 nA, 42 nA of it through
the four second-stage sinks from PG, which the parking pMOS holds at VDD. A series switch on ENI cut
that to 13 nA and the total to 65 nA. The rest was spread over the enable buffer (15 nA, mostly gate
leakage of the devices whose gates sit on ENB), the ready block (17 nA) and the start-up (7 nA).

One repair was recorded for the rest. A scratch operating point of one macro in power-down at fast 85 C,
with a zero-volt source in the supply of every device of the enable buffer, the start-up and the ready
block, showed where the current went: 17 nA through the PG park, 7 nA into the ready delay's inverter
pMOS (2 by 2 um, on with its gate at VSS), 5 nA into ENB for the gates of the parks, 4 nA through the
start-up's PB park, and 1 to 3 nA in each of the kit gates. The six nMOS parks on ENB became thick-oxide
devices (sg13_hv_nmos, 0.5 by 0.5 um), and the delay inverter's pMOS a quarter of its gate area with
its nMOS four times longer, so its threshold stays near VDD/2. The macro then drew 48.8 nA at fast
(``signoff sim signoff/plumbvref.toml wake --samples 0``, 2026-12-25) and the stretch row is met, with
1.2 nA to spare. Two further changes were tried and not kept. A thick-oxide switch for the second-stage
sinks brought the total to 35 nA but moved the line regulation at slow_hot from 4.51 to 4.75 mV/V. A
pMOS of 1 by 0.5 um in READY's headroom threshold saved 0.8 nA, but with the parks and the delay
inverter above it stopped the 1 ms ramp at fast_cold with 'timestep too small' on Q1, with either sink
switch; the parks, the delay inverter and the small pMOS, each alone, went through.

READY on a slow supply ramp
---------------------------

On the 1 ms ramp the first cut's comparator tripped near 0.8 V of supply, where the PG copy already
passed one NT unit but MA had too little headroom for the loop to regulate. The ready delay (6.6 us at
typical) ran out long before VDD reached 1 V, so READY rose with VREF 26 to 42% low. READY now follows
regulation (below), and on the 1 ms ramp it rises with VREF at most 0.27% from its final value.

R1 sweep at typical
-------------------

R2 and R3 have 24 units each and R0 has 3. For the sweep, copies of the core netlist with R1 units
removed or added ran through the tempco deck with the typical models and the other blocks unchanged.
These copies were made for the sweep and are not kept in the project.

.. list-table::
   :header-rows: 1

   * - R1 units
     - VREF at 27 C
     - TC, box
   * - 12
     - 0.6412 V
     - 21.9 ppm/C
   * - 13
     - 0.6605 V
     - 23.7 ppm/C
   * - 14
     - 0.6780 V
     - 25.5 ppm/C
   * - 15
     - 0.6938 V
     - 27.2 ppm/C

The TC is set by curvature over this range, and each unit moves VREF by about 17 mV. We keep 13 units,
which puts VREF near the middle of its window at every corner.

READY from regulation
---------------------

The first cut raised READY a fixed 6.6 us after a PG copy passed one NT unit. At slow_hot the loop was
still slewing when the delay ran out (VREF 4.2% low), and on the 1 ms ramp READY rose 26 to 44% off,
because a current threshold says nothing about whether the loop regulates. A slow supply fall
showed where regulation is lost: the amplifier's load drain comes within about 60 mV of the tail,
the first stage loses its gain, VB falls behind VA, and VREF leaves 1% at 1.019 V (slow), 0.967 V
(typ), 0.957 V (slow_hot), 0.971 V (fast_cold) and 0.913 V (fast). MA still has headroom there and PG
is not pulled to a rail, so neither of those tells the loss.

READY now needs three conditions at once, followed by a delay of about 6 us that any drop restarts:

- the core current past the hand-off (KICK low),
- VA - VB inside a one-sided window of about 10 mV, from a small pair with its VB side 30% wider,
- headroom, from a pMOS of two load units whose gate sits on the window pair's tail, which copies
  the amplifier's tail. It trips at 1.048 V at slow, 30 mV above the loss and 52 mV below the supply.

The window pair first used amplifier-sized devices (175 um² on VA and VB). That load on VB let the
current overshoot by 11% and VREF by 1% after the wake-up at typ. Devices of 16 and 21 um² removed
most of it. A park of the window output and of the headroom node in power-down keeps the kit gates
free of mid-rail inputs.

READY from VREF
---------------

READY now compares VREF itself with a replica of the output leg. Two MO-sized copies on PG drive twice
MO's current into R1 and the bridge built at half scale, from rppd units of 96.86 um, which hold half a
194 um unit's resistance with the contacts included (a scratch operating point read the ratio as 2.0000
at typical, bcs and wcs). Both bridge arms go to VA, which Q1 holds stiff, so nothing of the replica
hangs on VB. The copy current through 7 kΩ puts REPHI 0.6% above the replica's output REP, and a tap
0.6% down R1 gives REPLO. Two comparators, each a pair at the amplifier's current density with a
balanced second stage, tell whether VREF lies between REPLO and REPHI.

The replica follows PG within a few hundred nanoseconds, so it shows where VREF is heading at the present
core current, while VREF lags on its own pole of about 460 kΩ times the load. It cannot see a core
current that is still wrong, so the VA - VB window stays, now closed from both sides. RAW needs KICK low,
headroom, VA - VB within about 10 mV either way and VREF inside the replica's window. A 1 us filter
replaces the 6 us delay and only keeps a chattering comparator from raising READY.

The wake-up time fell less than hoped: 10.6, 12.7, 9.1, 15.6 and 7.8 us at typ, slow, fast, slow_hot and
fast_cold, against 11.4 to 15.6 us before. While VREF is still low, R3 pulls VB down and the loop drives
the core current above its final value, so the replica runs ahead: at typical with 2 pF REP stood 4.9%
high 5 us after the edge, and 16% high with 10 pF. READY waits until VREF and the replica meet near the
final value. With 10 pF READY rises 26 to 33 us after the edge, and VREF's worst error while READY is
high is 0.20% (``ready_wake_10p``).

We met four failures on the way.

- The first comparators reused the VA - VB window's output stage, a pMOS of W/L 1/4 against one NT
  unit. That stage switches only when its gate is about 37 mV below the balance point, and the first
  stage, with a gain near 10, gave that only at 3.7 mV of input, so the lower edge sat near 0.05% in
  place of 0.6% (scratch wake at slow_hot, LOOK at 0.9 V of 1.1 V with VREF 3.7 mV above REPLO). A
  pMOS of two loads against one tail switched at balance, but its 32 um² gate slewed at 30 nA and LOOK
  rose 2 us late at typical. The stage is now a pMOS of 0.5 by 4 um, twice the load's W/L, against a
  sink of the tail's W/L.
- After EN was low for 20 ns at typical the replica rose 15% above its final value and VREF overshot by
  3.9%. For 0.5 us both stood about 3.5% high and within 0.6% of each other, and the one-sided VA - VB
  window could not see a current that was too high, so RAW rose and only the filter kept READY low. A
  second pair with its inputs exchanged now closes that window from above (VB - VA about 10 mV).
- The power-down current rose from 48.8 to 55.4 nA at fast (``wake``, stretch limit 50). With NT at VSS,
  each of the three new pairs still leaked about 1.9 nA from its parked output through the pair and its
  tail. The three tails now return through one thick-oxide switch on ENI, and the ready filter's
  inverter has a thick-oxide nMOS, which cut the thin one's 1.9 nA to 0.4 nA. The macro draws 47.96 nA.
- At slow_hot the wake bench counted two hand-offs. The six new NT mirrors at 8 um² each slowed NT at
  the enable edge, and a dip that KICK already made during the hand-off (to 0.71 V at 1.1 V before this
  change) reached 0.548 V, under the measure's VDD/2. Mirrors of the same W/L at 2 um² brought the dip
  back to 0.68 V and one hand-off. The dip itself remains, with about 0.13 V of margin.

The replica's bridge draws from VA a current that changes sign over temperature, about twice the core's
own R2 current, and the new gates add to VA, VB and VREF. VREF at the five corners is unchanged to
0.1 mV, the box TC fell to 12.7, 6.4, 15.7, 6.4 and 15.7 ppm/C (from 23.7, 13.5, 28.0, 13.5 and 28.0),
line regulation is within 0.03 mV/V of its earlier figures, and the phase margin fell by 1.3 to 1.7
degrees to 71.7, 74.1, 68.7, 74.3 and 68.1 degrees at typ, slow, fast, slow_hot and fast_cold
(``signoff sim signoff/plumbvref.toml dc line loop tempco --samples 0``, 2026-12-25).

A whole-range supply step in 1 us still beats READY on the way down. A scratch deck of the wake bench's
macro, its supply stepped from the corner's level to the other end of the range and back in 1 us, gave:

.. list-table::
   :header-rows: 1

   * - Corner, step
     - Worst VREF error
     - Worst while READY is high
     - READY high with VREF outside 1%
   * - slow_hot, 1.10 to 1.32 V
     - 4.03%
     - 0.43%
     - none, READY falls 0.36 us before VREF leaves 1%
   * - slow_hot, 1.32 to 1.10 V
     - 4.16%
     - 1.41%
     - 0.21 us
   * - fast, 1.32 to 1.10 V
     - 3.66%
     - 1.32%
     - 0.15 us
   * - fast, 1.10 to 1.32 V
     - 3.54%
     - 0.74%
     - none, READY falls 0.14 us before VREF leaves 1%

On a falling supply the current and the replica fall together over the 1 us ramp, VREF follows within
its pole, and the difference passes 0.6% only about when VREF passes 1%. The comparators' 60 nA tails add
their own delay. Faster comparators or a narrower window are the next step, to be tried together with
an amplifier whose PG follows VDD, which shrinks the disturbance itself.

A short EN pulse still restarts the core with an overshoot (VREF 3.9% high at typical after 20 ns).
READY stays low through it and rises with VREF within 0.74% at every corner for pulses of 20 ns, 200 ns
and 2 us (``en_pulse_ready``). The runs are ``signoff sim signoff/plumbvref.toml wake enpulse toggle
ramp brownout --samples 0`` at the five corners, and scratch decks of the same macro for the waveforms,
on 2026-12-25.

Short EN pulses and the minimum off time
----------------------------------------

Every power-down now runs for a minimum time, whatever the width of the EN low pulse. ENB comes from a
gate that raises it as soon as EN falls but lowers it only when EN is high and the node WAITED has passed
the gate's threshold, and ENI then holds ENB low until EN falls again. WAITED is held at VSS while the macro
is on and is charged in power-down by a thick-oxide pMOS of 0.3 by 10 um into 0.55 pF, which gives an off
time of about 2.0 us at typ, 4.0 us at slow, 1.2 us at fast, 3.7 us at slow_hot and 1.0 us at fast_cold
(scratch runs of the power-down block alone, EN low for 20 ns). The capacitor goes to VDD, so WAITED rises
with the supply at power-up, and the supply ramps start as before. Three thick-oxide parks on ENB empty
VA, VB and VREF, which otherwise held their charge for microseconds after a short pulse. They sit at 0 V
in power-down, so they add no power-down current. Once enabled, WAITED is at VSS with its pMOS off, so the
latch draws no current.

Before the change, EN low for 20 ns left VREF, VA and VB charged while the parks took PG and X to VDD
within nanoseconds, and the start-up then injected into a core that was still up with the amplifier's
second stage off. ``signoff sim signoff/plumbvref.toml enpulse --samples 0`` at the five corners
(2026-12-25) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Pulse
     - typ
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - VREF overshoot before (%)
     - 20 ns
     - 4.34
     - 3.71
     - 4.97
     - 5.48
     - 3.20
   * -
     - 200 ns
     - 1.62
     - 1.38
     - 1.96
     - 1.38
     - 1.51
   * -
     - 2 us
     - 1.62
     - 1.38
     - 1.96
     - 1.38
     - 1.51
   * - Worst VREF error before (%)
     - 20 ns
     - 11.9
     - 13.9
     - 9.7
     - 12.9
     - 11.0
   * -
     - 200 ns
     - 23.7
     - 29.3
     - 20.0
     - 26.3
     - 20.6
   * -
     - 2 us
     - 60.4
     - 59.5
     - 63.5
     - 62.0
     - 59.6

The same bench after the change (2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - Pulse
     - typ
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - VREF overshoot after (%)
     - 20 ns
     - 0.99
     - 0.81
     - 1.28
     - 0.42
     - 1.21
   * -
     - 200 ns
     - 0.99
     - 0.81
     - 1.28
     - 0.42
     - 1.21
   * -
     - 2 us
     - 0.98
     - 0.81
     - 1.14
     - 0.42
     - 1.03
   * - Worst VREF error after (%)
     - 20 ns
     - 100.2
     - 100.2
     - 100.2
     - 100.2
     - 100.3
   * -
     - 200 ns
     - 100.2
     - 100.2
     - 100.2
     - 100.2
     - 100.3
   * -
     - 2 us
     - 100.2
     - 100.2
     - 100.3
     - 100.2
     - 100.3
   * - Worst VREF error while READY is high after (%)
     - 20 ns
     - 0.61
     - 0.43
     - 0.85
     - 0.34
     - 0.52
   * -
     - 200 ns
     - 0.61
     - 0.43
     - 0.85
     - 0.34
     - 0.52
   * -
     - 2 us
     - 0.61
     - 0.43
     - 0.77
     - 0.34
     - 0.45
   * - VREF within 1% and READY high after EN returns (us)
     - 20 ns
     - 12.0
     - 16.3
     - 9.6
     - 18.8
     - 8.2
   * -
     - 200 ns
     - 11.9
     - 16.1
     - 9.4
     - 18.6
     - 8.0
   * -
     - 2 us
     - 10.2
     - 14.3
     - 8.8
     - 16.8
     - 7.5

The worst VREF error (``vref_peak_err_pct``) now reads about 100% for every pulse, since the parks take
VREF to VSS at once. The overshoot above the final value (``vref_overshoot_pct``) is the figure that shows
the restart. It fell from 3.2 to 5.5% after 20 ns to at most 1.28%, and it is now nearly the same for every
pulse width.

We met two failures on the way.

- The first latch raised the power-down current at fast to 55.1 nA (``wake``, stretch limit 50). It
  had a thin-oxide EN nMOS of 1 by 0.25 um above a node that WAITED's nMOS holds at VSS in power-down, and
  a thin-oxide charging pMOS of 0.15 by 40 um whose gate leaked into ENI. A scratch operating point of the
  power-down block alone at fast 85 C read 5.8 nA for the old buffer, 12.6 nA for that latch and 3.0 nA
  with both devices in thick oxide. The macro now draws 45.4 nA at fast.
- With an off time of about 0.6 us at fast, READY rose with VREF 1.06% from its final value after pulses
  of 20 and 200 ns (``en_pulse_ready``), against 0.74% after a long power-down. Scratch runs of the same
  deck with EN held low for 1, 1.5 and 2 us gave 0.88, 0.80 and 0.77%, so the restart still carried
  state that settles over a microsecond or two. We did not isolate which node it is. The compensation
  node ZC, which relaxes through 200 kΩ into 3 pF, still stood 26 mV above its settled level at the
  restart. Removing the VA park, or both the VA and VB parks, gave 1.08 and 0.87%, so the parks are not
  the cause. The capacitor is now 0.55 pF, for at least 1 us at fast and fast_cold, and the off
  time at slow_hot (3.7 us) still leaves the restart inside 20 us, with VREF within 1% and READY high
18.8 us after EN returns from a 20 ns pulse, the figure closest to its limit.

With the final sizes, ``signoff sim signoff/plumbvref.toml wake ramp brownout --samples 0`` at the five
corners (2026-12-25) read a wake-up of 7.7 to 15.4 us, the power-down current at fast 45.4 nA, the supply
current at typ 23.36 uA, unchanged. Every row of those benches was met at every corner but ``idd`` at
fast, 30.04 uA against 30, which the enpulse run of the macro before the change read as well. ``enpulse``
and ``toggle`` met ``en_pulse_ready``, ``en_pulse_restart`` and ``en_toggle`` at every corner.

Hand-off
--------

The NT leg is a resistor from VDD, so its current rises with the supply while the core current is
PTAT. The final MB current over the sink was 1.005 at fast_cold, and the sinks sat at a drain near
0.9 V against the diode's 0.24 V. The hand-off now compares the MB copy with units of a weak-inversion
nMOS PTAT reference (4:1 density, 500 kΩ of the core's rppd unit), two units while the injector runs
and one after it, so the hand-off happens once. The detector is a subthreshold nMOS that trips SENSE
near 0.25 V, close to the diode's drain. The final current over the hand-off threshold is 1.62 (typ),
1.82 (slow), 1.48 (fast), 1.75 (slow_hot) and 1.46 (fast_cold).

The reference has a zero-current state of its own. A 30 nA start current from NT took about 4 us to
bring it up, and the hand-off came before the reference, at 45% of the final current. A 0.15 pF
capacitor from ENB to PB now starts it at the enable edge. Larger ones (0.2 and 0.3 pF) overshot the
reference current and delayed the hand-off to 82 to 86% of the final current at fast. The wide side of the reference leaked 67 nA into
the parked PB at fast 85 C. A long series switch on that side brings the power-down current back to
64 nA.

Supply hold
-----------

With the PTAT hand-off the 1 ms supply ramp stopped with 'timestep too small' at fast_cold, and at fast
too once the core was extracted. Between 0.56 and 0.77 V of supply the injector handed off, the starved
amplifier pulled PG back up (X sits low when the input common mode is next to VDD), the current fell
under the release threshold and the injector came back, every 5 to 12 us. ngspice stopped on a NaN in
Q1's self-heating during one of these swings. The same run with the npn's self-heating off went through
(a scratch run), so the swings are what the simulator cannot follow, although they would be harmless on
silicon.

The start-up now holds KICK high while the headroom detector of the ready block says that the amplifier
has no headroom: a pMOS from VDD on HEADOK pulls KICK up, and an nMOS on HEADOK in series with the
detector keeps it from pulling KICK down. Both 1 ms ramps start at every corner, with VREF at most 0.27%
from its final value when READY rises. The hold costs two things. The injector now acts near the
regulating minimum, which raised the lowest supply that holds VREF within 1% from 0.913 to 1.052 V over
the corners (1.057 V at slow against the limit of 1.1 V). And HEADOK falls slowly, so the hold starts to
pull on KICK a little before the inverter that drops READY has switched: at fast the worst VREF error
while READY is high went from 0.44 to 1.03%, against our own limit of 1%.

Three repairs were tried, each at all five corners. The first two changed the hold's drive and were
worse on the ramps; the third left the hold alone and moved READY's side, and is kept:

.. list-table::
   :header-rows: 1

   * - Repair
     - 1 ms ramp
     - Worst error while READY is high (fast)
   * - none: the hold on HEADOK (pMOS and series nMOS), READY's headroom through a kit inverter
     - starts at every corner
     - 1.03%
   * - the hold driven by an inverted copy of READY's headroom inverter, both devices
     - stops at slow, fast and slow_hot
     - 0.44%
   * - the inverted copy for the series nMOS, HEADOK for the pMOS
     - stops at typ, fast and fast_cold
     - 0.51%
   * - the hold as before; READY's headroom signal HEADLOW from a copy of the hold's pMOS against a
       quarter NT sink, so it rises as the hold turns on (kept)
     - starts at every corner
     - 0.34%

Cause: READY and the hold read the same node HEADOK through two different thresholds, the kit
inverter's near VDD/2 and the hold pMOS's near VDD - |Vtp|. Fix: READY's threshold is made of the same
pMOS, sized as the hold's, so it cannot switch after the hold. With it, ``signoff sim
signoff/plumbvref.toml brownout ramp wake --samples 0`` (2026-12-25, with the power-down repairs below)
read ``ready_brownout`` 0.19, 0.14, 0.34, 0.29 and 0.15% at typ, slow, fast, slow_hot and fast_cold,
the lowest regulating supply 1.016 to 1.052 V, and ``ready_ramp`` at most 0.24%.

Drawn core
----------

The core is drawn by a KLayout script that places the kit's PCells and wires them on Metal1 and Metal2
(``make gds``, picture in ``doc/layout.png`` from ``make picture``). It measures 74.3 by 233.3 um,
17,325 um² against the plan's 0.025 mm², and the resistor array takes about four fifths of it.

.. image:: layout.png
   :width: 130px

- The 64 rppd units and three dummies stand in one row at a 1 um pitch, with a dummy at each end and one
  in the middle. One row at a uniform pitch cannot give R0 and R1 the common centroid, because their
  counts are odd, so we add the middle dummy. Every resistor then has its centroid exactly on the centre
  strip. The order also makes the mean squared distance from the centre nearly equal (355 to 358
  pitches squared), so a bow across the array moves all four alike. A second row would have doubled the
  height of an array that is already 195 um tall.
- Series links and the chain ends run on Metal2 tracks above and below the array, one track per
  resistor for its links. Dummies are shorted by Metal1 over their own bodies and tied to VSS.
- The npn13G2 array (Nx = 10) is 3 by 3 at 22.45 by 6.21 um, where neighbours share their substrate
  ring exactly. Q1 is the centre device. Contacts and Metal1 on every ring segment tie the substrate to
  VSS, and each emitter reaches the ring on its right through Metal2.
- MB and MO stand side by side in the middle of the mirror row, with four MA units on each side and a
  dummy at each end, all in one NWell with an ntap1 strip 1 um wide as the VDD rail. The dummies need no
  schematic devices, since LVS drops a device whose terminals are all on one net.
- Every net leaves the arrays on its own vertical Metal1 bus at the left edge.

The extracted wiring capacitance (``signoff run signoff/plumbvref_core.toml --only drc,lvs,pex``,
2026-12-25) is below. Of the 1,696 fF total, about 1,170 fF is the rppd bodies to VSS, which the
extraction leaves as floating nets and which the rppd model already carries.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - First-cut estimate for the whole net
   * - PG
     - 39 fF (26 fF of it to VDD)
     - 40 fF
   * - VA
     - 37 fF
     - 15 fF
   * - VB
     - 32 fF
     - 15 fF
   * - VREF
     - 30 fF
     - 20 fF
   * - QB
     - 93 fF
     - none

With the core drawn, the top cell keeps only the wires between blocks (20 fF on PG, 12 fF on VA and VB,
10 fF on VREF), and the macro's configuration simulates the extracted core inside it.

The first cut took R0's VB end to the bottom of the array, and VB carried 42 fF. R0 has an odd count,
so one of its ends must be at the bottom, and QB now takes that long run instead. QB sits on eight
diodes and a low impedance, and VB dropped to 32 fF.

The dc deck on the extracted core first stopped with an unknown subcircuit sg13g2_nor2_1. The core's
configuration lists the core alone, so the ready block comes in through the spice includes and its
standard cells must come with it. The configuration now includes the kit's standard-cell netlist as well.

Supply rejection and the bias hold
----------------------------------

A supply step of 60 mV in 1 us moved VREF by 1.26% at slow_hot, and the supply rejection fell to 16.5 dB
near 110 kHz at typ and 13.6 dB near 80 kHz at slow_hot (``signoff sim signoff/plumbvref.toml psrr
--samples 0``, 2026-12-25, rejection read from ``psrr.data``). The cause was not the Miller capacitor's
slewing but the second-stage sink. NT comes from a resistor to VDD, so the sink current rose by about
100% per volt of supply, 6% in a 60 mV step. Above the crossover the Miller capacitor ties X to PG, the
second stage acts as a diode of 1/gm of the common-source pMOS, and PG moved away from VDD by n Vt times
that fraction, which is the same whatever the stage current in weak inversion. Scratch runs of the psrr
deck at typ showed it:

- an ideal constant sink raised the lowest rejection from 16.5 to 28.2 dB (28.5 dB at slow_hot),
- an ideal tail as well gave 29.9 dB,
- 2 and 5 pF from PG to VDD, with the ideal sink, lowered it to 27.6 and 26.9 dB, so capacitance on PG
  does not help against a step of current.

The tail and the four sinks are now mirrored from BIAS, which follows NT through two long nMOS (0.15 by
40 um, gates on VA) and a 3 pF MIM capacitor, a pole near 7 kHz. The stage currents hold through a step
while the loop corrects PG, and their ratio still follows NT, so the DC line regulation is unchanged
(4.54 mV/V at slow_hot from the dc bench at 1.1 and 1.32 V). Four attempts failed on the way, all in
scratch runs or ``signoff sim`` runs of the same decks at the corners named:

- The resistor's gates on ENI coupled VDD into BIAS through the channel: 12.8 dB at typ.
- Two devices of 0.15 by 120 um left BIAS 13 mV above NT at fast, from gate leakage out of VA, and
  still moving 46 us after the edge, so the psrr handback drifted by 0.39 mV. The offset goes with the
  square of the length, and at 40 um it is under 2 mV.
- Without a preset the held bias needed tens of microseconds to follow NT after the enable edge (a first
  try held the sinks alone, through 2 MOhm of rppd): wake 30.7 us and four hand-offs at typ. Tying BIAS to NT for the first 3 us sagged NT, whose leg gives only 0.3 uA, and
  the wake-up at slow_hot went from 15.6 to 18.4 us. A capacitor from ENI to BIAS coupled VDD again
  (7.5 dB at fast).
- A preset leg of one 4 um diode sat 10 mV below NT, so BIAS drifted by 1 mV after the preset, and a leg
  of two NT units charged BIAS too slowly, two hand-offs at typ and fast.

The preset is now a leg of eight rppd units into four NT diode units, which matches NT to within
microvolts, tied to BIAS by an nMOS while SHOT is high. ENI's rising edge lifts SHOT through 0.15 pF and an
NT sixteenth pulls it down in about 3 us. The leg draws 1.2 uA while the macro is enabled.

With this, ``signoff sim signoff/plumbvref.toml dc tempco line loop wake ramp brownout toggle psrr step
--samples 0`` (2026-12-25) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - Lowest supply rejection, 1 Hz to 10 MHz (dB)
     - 30.9
     - 29.3
     - 33.0
     - 26.5
     - 32.8
   * - VREF error through a 60 mV step (%)
     - 0.16
     - 0.19
     - 0.15
     - 0.23
     - 0.14
   * - VREF error while READY is high, 1.1 to 1.32 V steps (%)
     - 0.63
     - 0.56
     - 0.67
     - 0.68
     - 0.60
   * - Phase margin at 2 pF (deg)
     - 72.6
     - 75.2
     - 69.5
     - 75.3
     - 69.3
   * - Phase margin at 10 pF (deg)
     - 77.9
     - 80.3
     - 75.1
     - 77.8
     - 76.1
   * - Wake-up (us)
     - 11.4
     - 13.6
     - 9.7
     - 15.5
     - 8.7

The present READY falls about 0.6 us after the upward step of the whole range and returns 6 to 10 us later,
and it stays high through the downward step. Scratch copies of the same step runs that ignore READY read
VREF's own worst error through both steps as 0.71, 0.67, 0.71, 0.83 and 0.64% in the order of the table,
so VREF stays within 1% and READY's latency reads 0 at every corner. The rejection at slow_hot has 0.5 dB of margin. The hold costs 0.3 nA
of power-down current at fast (49.1 nA against 50) and 1.2 uA enabled (21.6 uA at typ).

The line bench first read 999 at typ, fast and fast_cold and 6.25 mV/V at slow_hot, because BIAS lagged
NT by 1.8 mV at the end of each 20 us level and VREF still carried 0.4 mV of that lag. Its levels are now
held for 100 us.

Verilog-A model
---------------

The model's READY first rose as soon as VREF came within 1% of its regulated value and fell with a time
constant of 50 ns. In the supply dips of the model's records (``make records``) READY then stayed high
while VREF moved up to 1.6% at fast, because the flag only started to fall once the error had already
crossed 1% and VREF kept moving with the supply during its fall. The macro's own READY drops on its
headroom signal first, and its worst error while READY is high is 0.34% (``ready_brownout``).

The model's READY window is now 0.5% of the regulated value, close to VREF's error when the macro's
READY rises (0.15 to 0.36%), and the flag falls within 5 ns. The worst error with READY high in the
dips is then under 1% at every corner. The READY delay is fitted so that READY still rises at the
macro's wake-up time.

The first model bench took the source resistance as 550 kΩ, the plan's figure, at every corner. At
fast_cold VREF settles to 1% in 4.63 us, faster than 550 kΩ with 2 pF alone would allow (5.07 us), so
the fit of the wake pole had no solution and the bench stopped. The load bench reads 415 to 511 kΩ over
the corners. The model bench now measures the source resistance at its corner, from a 10 nA DC sink on
VREF at 27 C. A first try put the loaded macro beside the unloaded one in the run at three temperatures,
and at 85 C the two macros found no transient start ('timestep too small'). The loaded macro now runs
alone at 27 C.

Model supply transfer and READY
-------------------------------

The model's READY watched VREF against its own target with a 0.5% window, and its only supply
dependence was the static line term. Into 10 pF its READY waited for VREF, while the macro's rose with
VREF 14.3% off at typ (the model bench's 10 pF wake-up). A dip to 1.05 V for 2 us at typ moved the
model's VREF by 0.09% with READY high (``make records``), where the transistors' VREF fell by 2.62% and
rose by 1.70%, and READY was low for 8.9 us (``signoff sim signoff/plumbvref.toml dip --corner typ
--samples 0``). The model now carries a supply transfer
with a pole-zero pair fitted to an AC run of the macro, and its READY compares VREF with the model's
unloaded internal value, as a ready block with a replica of the output leg would.

The AC run takes its operating point from a settled wake-up, as the psrr bench does. Its first run
wrote no data: the handback includes the deck again as ``run.sp``, and the deck's title line was then
read as an element ('model name is not found'). The deck's title is now a comment.

A first fit minimised the complex relative error of the transfer. The macro's transfer peaks near the
loop's crossover (16.6 dB of rejection near 100 kHz at typ) with a phase that one pole-zero pair cannot
follow, and the complex fit put the model's peak 6 dB low. The model's worst error after a 60 mV supply
step was then 0.54% at typ against the transistors' 0.89% (``model_step`` 0.35 points against 0.3). The
pole and the high term are now fitted to the magnitude alone, weighted by the magnitude squared, and
``model_step`` reads 0.029 to 0.049 points at the five corners (``signoff sim signoff/plumbvref.toml
model --corner typ,slow_hot,fast,slow,fast_cold --samples 0 -j 2``).

Against the ready block of that time the wake-up rows could not be met. Its READY rose a fixed delay after
the VA - VB window, so into 2 pF it rises at 11.4 us at typ with VREF already within 1% at 6.9 us, while the
model's READY rises at 7.9 us, once VREF is within 3 mV of the internal value and the 0.5 us filter has
run. Into 10 pF the macro's READY rises at 11.4 us with VREF 14.3% off and the wake-up ends when VREF
enters 1% at 22.0 us, while the model's READY waits until 26.6 us. The differences are 3.0 to 4.5 us into
2 pF and 3.5 to 6.1 us into 10 pF over the corners. Both rows are meant for a ready block that decides on
VREF, and the window, filter and hand-off share in ``READY_BLOCK`` of the model bench must then be set
to that block's.

The model also shows a hazard for such a block. A replica follows the core, so a window on VREF against
it measures only the lag of the output pole. At slow_hot into 2 pF the model's READY rose with VREF
0.83% from its final value, because the internal value itself was still settling through its 2.2 us
pole. Into a lighter load READY would rise as soon as the hand-off is past. The block needs a second
condition on the core's own settling, such as the hand-off at a higher share or a longer filter.

Model VREF into 10 pF
---------------------

The wake pole is fitted to VREF's 1% settling into 2 pF, and the output pole is the source resistance
from a DC sink. Into 10 pF the model's VREF then enters 1% later than the transistors' by 0.57 us at typ,
0.28 at slow, 0.69 at fast and 1.68 at slow_hot, and 0.13 us earlier at fast_cold. The small-signal output
impedance is not the cause. A scratch AC run with a current probe on VREF read 462 kΩ at typ and 511 kΩ
at slow_hot, flat to 10 kHz and rising near the crossover. The transistors' 10 pF tail speeds up as it
settles (about 5.1 us between 20 and 22 us at slow_hot, 4.1 us between 25 and 30 us), and the internal
value recovered from the 2 pF run with the output pole divided out overshoots by about 0.2% at 22 to
25 us. One real wake pole cannot show either, so ``model_wake_10p`` would still read about 1.7 us at
slow_hot from VREF alone. The output pole is now fitted to VREF's 1% settling into 10 pF (see Model
READY on the replica).

Model READY on a supply dip
---------------------------

A scratch run of ``make records`` on the model bench's parameters (its steps run one by one, into
scratch folders) put the dip to 1.05 V for 2 us at typ on the transistors beside the model. VREF fell
by 2.62% on the transistors and 2.29% on the model, and rose by 1.70% and 1.33% after the dip. The
macro's READY was low for 8.9 us and the worst VREF error while it was high was 1.50%. The model's READY
was low for 4.1 us in two spells, and was high with VREF 2.28% low during the floor and 1.34% high after
the return.

The model is right to do so for the block it follows. The supply transfer moves the internal value, and
a replica of the output leg with it, so a window on VREF against the replica sees only the lag of the
output pole. Once the supply stops moving for longer than the filter, READY rises with VREF as far off
as the supply has pushed the core. A ready block built that way needs a second reference that does not
follow the supply within microseconds, or a filter longer than the supply transfer's pole (2.3 us at
typ, 3.6 us at slow_hot).

The same run shows it on fast supply ramps with EN tied to VDD. The model's READY rose with VREF 1.64%
from its final value after a 1 us ramp at typ and 3.47% after a 10 us ramp at fast, because the core
was still settling when the hand-off and the window were met. After the 1 ms ramp at typ the model read
0.55% at READY and the transistors 0.02%.

Model READY on the replica
--------------------------

The model's READY now decides as the ready block does. The replica value is the core's value pushed up
by the loop's overdrive, g times VREF's lag behind the core, and VREF is fed from it through r_out (1 + g).
VREF therefore still follows the core's value through r_out times the load, while the replica leads VREF
by (1 + g) times that lag. The window is 0.6% of the replica on both sides, as REPHI and REPLO are, and
READY rises ready_filter after it holds, with the amplifier's headroom and the start-up's hand-off as
before. The filter is read from the 2 pF wake-up as the time from RAW's last rise to READY's rise, and
the hand-off share from KICK's fall.

The wake pole, the output pole and the overdrive are fitted together, so that the model's window holds
when RAW last rises into 2 pF and into 10 pF and the model's VREF enters 1% when the transistors' does
into 10 pF. The overdrive comes out between 1.03 and 1.47 at the five corners, so the replica leads VREF
by 2.0 to 2.5 times its lag. A scratch wake-up into 10 pF at typ, with REP saved, read the replica's lead
at 1.7 to 2.3 times VREF's lag in the 5 us before RAW rose. The output pole comes out at 443 kΩ at typ,
against 462 kΩ from a DC sink.

We met two failures on the way, both in runs of the model bench on 2026-12-25.

- A first fit took r_out from the slope of VREF's lag into 10 pF between 3% and 0.3%, the overdrive
  alone from RAW's rise into 10 pF, and the wake pole from VREF's settling into 2 pF. At typ both wake
  rows were met (0.23 and 0.01 us), but at slow_hot the slope read 3.37 us (337 kΩ), the overdrive came
  out at 19.3 and the model's READY into 2 pF rose 2.66 us late (``signoff sim signoff/plumbvref.toml
  model --corner slow_hot --samples 0``). The transistors' tail is not one exponential. At slow_hot
  its time constant falls from 5.2 us at 30% lag to 2.9 us at 0.2%, so a pole fitted near the end let
  the model's VREF enter 1% into 10 pF 6.8 us early at slow_hot and 2.3 us early at typ. Nor can the
  overdrive alone set VREF's tail. At typ the tail's 4.0 us against 4.6 us from the DC sink asks for
  g = 0.15, and READY into 10 pF for a replica that leads by about twice the lag.
- The compiled model's line test steps a supply of 0.05 V/V line by 60 mV in 1 us. VREF lags by about
  2.8 mV, inside the old 3 mV window, but with an overdrive of 2 the replica leads by 8.3 mV, outside
  the new 4 mV one, and READY fell. That is what the ready block does. The test now holds the overdrive
  at zero for the line and checks that READY falls with it.

Since the two wake-ups feed the fit, ``model_wake_2p`` and ``model_wake_10p`` show that the compiled
model follows its fit, not that it predicts the macro. VREF's 1% settling into 2 pF is not fitted, and
the model's differs from the transistors' by -1.55 to +1.67 us. The transistors' VREF overshoots by 0.4
to 1.1% into 2 pF (typ, slow, fast and slow_hot), which one wake pole cannot follow. The model bench read, in the run of ``make records JOBS=2``
(``signoff sim signoff/plumbvref.toml model brownout --samples 0 -j 2``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - error_mv (mV)
     - model_wake_2p (us)
     - model_wake_10p (us)
     - model_step (points)
     - Wake-up into 2 pF, transistors / model (us)
     - Into 10 pF (us)
     - VREF in 1% into 2 pF (us)
     - 60 mV step, worst error (%)
     - Overdrive
     - r_out (kΩ)
   * - typ
     - 0.162
     - 0.0002
     - 0.0098
     - 0.072
     - 10.50 / 10.50
     - 29.26 / 29.27
     - 6.90 / 7.97
     - 0.22 / 0.29
     - 1.20
     - 443
   * - slow
     - 0.166
     - 0.0099
     - 0.0001
     - 0.056
     - 12.71 / 12.72
     - 33.39 / 33.39
     - 8.31 / 9.60
     - 0.25 / 0.30
     - 1.32
     - 494
   * - fast
     - 0.229
     - 0.0003
     - 0.0097
     - 0.082
     - 8.98 / 8.98
     - 25.77 / 25.78
     - 8.39 / 6.84
     - 0.21 / 0.29
     - 1.22
     - 393
   * - slow_hot
     - 0.166
     - 0.0001
     - 0.0099
     - 0.031
     - 15.43 / 15.43
     - 32.62 / 32.63
     - 11.42 / 13.09
     - 0.33 / 0.36
     - 1.47
     - 456
   * - fast_cold
     - 0.229
     - 0.0003
     - 0.0097
     - 0.118
     - 7.68 / 7.68
     - 26.21 / 26.22
     - 4.63 / 5.36
     - 0.17 / 0.29
     - 1.03
     - 413

Power-down operating point and the held bias under mismatch
------------------------------------------------------------

With the replica, the bias hold and the enable latch in one macro, three runs failed that had passed on
each change alone (``signoff sim`` of 2026-12-25):

* 97 of 300 dc samples at typ (``make sigma``) read no VREF, because the handback's operating point lay
  more than 0.1 mV from where the 50 us transient ended (128 uV in sample 10). Under mismatch the preset
  leg differs from NT by a few millivolts, and BIAS then relaxes to NT through its 7 kHz low-pass, about
  18 us a time constant, which 50 us does not cover. The dc bench's transient pass now runs 150 us, so
  the 0.1 mV check stays as it was. A run takes about 1.7 minutes at typ in place of about 0.7.
* The power-down operating point failed with 'timestep too small' at single temperatures: tempco at 55 C
  of slow and at slow_hot, and the model bench's temperature sweep at -10 C of slow_hot. ngspice warned of
  a singular matrix at the preset leg's inner nodes. A thick-oxide park from PRESET to VSS on ENB, as every
  leg already has, cured the tempco runs, but the model sweep then failed at 35 C with the trouble at a
  node of the replica's R1. The tempco bench and the model bench's temperature decks now start each
  temperature from zero with the supply ramped in 1 us (``uic``), as the dc bench does, so no power-down
  operating point is solved there. The park stays, because it defines the preset leg in power-down.

Slow settling after the PG-at-VSS start
---------------------------------------

The closing CI run of 2026-12-25 lost sample 33 of the 50 dc samples at typ, because the macro started with
PG held at VSS still moved by 0.25 mV at 150 us. A later look found no slow node. READY toggled about every
7 us in that settled macro, 111 times in 400 us. Each RAW edge switched the drain of the filter's charge
copy, a pMOS with its gate on PG, and its channel charge kicked PG by about 2 mV. The replica follows PG
at once, and in that sample the lower window edge lay within 1 mV of VREF, so every kick flipped the low
comparator and the next RAW edge. The filter is now charged from an NT mirror with a pMOS mirror of its
own, nothing that READY switches has a terminal on PG, VA, VB or VREF, and the window has hysteresis.

A scratch deck built from the dc bench's sample 33 at typ (seed 33, the mismatch libraries, the first
macro's instances kept in front so that the draws line up, 300 us from a ramped supply with ``uic``) read
41 rises and 41 falls of READY on the old ready block and none after its first rise at 22.2 us on the new
one. After 50 us PG moved by 10.6 uV, REPHI by 32.9 uV and VREF by 40.5 uV, against 4.7 mV of PG before.
The deck was run on 2026-12-26 with the new window and filter, before the enable path and the settling
check were merged.

READY's window in every part
----------------------------

The window was rebuilt to hold VREF to about 0.6% either side of the replica, and the sections below
take it further. The replica's copies and bridge both feed REPHI, and one window resistor of about 7.7 kΩ sits between REPHI
and the top of the R1 copy, REPLO. Both taps are then set by resistor ratios, 0.48 and 0.52 of the window
resistor over R1, whatever the core current does over temperature. Each comparator is a pair of 8 by
16 um devices, four times the earlier area, with VREF on the diode side so that the node that swings
carries no gate on VREF, a tail near 0.5 uA, and about 2 nA of hysteresis steered into the side that holds
the present decision. The filter is charged from an NT mirror and lets READY follow RAW about 2.5 us later
at typ.

The edges cannot reach the 0.12% sigma that the plan aimed at without a larger MO. A 1 mV shift of a
copy's threshold moves the replica by 0.446% of VREF, so MO's own 0.318 mV of sigma gives 0.142% alone.
The replica's two copies add about 0.1% and the comparators about 0.07%. The first 12-sample runs at typ and
slow_hot, before the comparators' loads were widened, read a sigma of 0.13 to 0.20%. MO is part of the drawn core, and the split of MB and MO into
common-centroid units in the drawing of the whole macro is the place to enlarge it.

Widening the comparators' loads for the supply rejection (below) also kept the pairs saturated at
slow_hot, which cut the edges' spread there from a sigma near 0.25% to 0.12 to 0.15% and moved the
nominal edges out to 0.65 to 0.72%. Over 12 samples at typ and 12 at slow_hot the upper edge reads 0.27
to 0.88% and the lower edge 0.46 to 0.98%, and READY never fell during the hold
(``signoff sim signoff/plumbvref.toml window --samples 12``, 2026-12-26, commit 047c194). Two lower edges
lie above the 0.95% limit (typ and slow_hot sample 11). A shorter window resistor would pull them in, but
it moves both edges together and would push typ sample 10's upper edge (0.27%) under 0.2%, so it was not
tried. In the same run at fast READY had not come back 15 us after the upward push ended, although it
was back before the run's end. The window hysteresis below explains it.

We met these failures on the way (scratch runs of the window and wake benches, 2026-12-26):

- Copies of MO's W/L at 2.25 times its area (6 by 18 um) put the replica 1.1% low, and READY never rose
  at typ. The copies stay MO-sized.
- With the upper tap taken from the copy current through a resistor, the nominal upper edge followed the
  core current's temperature coefficient, from 0.53% at fast_cold to 0.73% at slow_hot. Feeding the copies
  and the bridge together into REPHI made both taps resistor ratios.
- A 0.15 by 36 um NT mirror for the hysteresis ran 7.6 nA, 2.6 times its W/L, and gave 3.5 mV of
  hysteresis. It is now a 0.5 by 40 um mirror through a pMOS mirror.
- A 0.5 by 8 um output pMOS gave -0.47 mV of systematic offset and 0.68 to 0.79 us of response. A 0.3 by
  4.8 um pMOS against a 0.9 um sink gave -0.12 mV and 0.43 us at typ, and the centre still moves by
  0.7 mV across corners. The response to 1 mV is 0.5 to 0.8 us, slower than the 0.3 us we aimed at.
- Samples whose edge lay close to the settling VREF raised READY and dropped it once: typ sample 1 had RAW
  high for 1.45 us first, dc sample 33 for 1.85 us. The filter went from about 1.2 to 2.5 us at typ.
- Kit inverters as the comparators' complements raised ipd at fast to 52.5 nA. They are now inverters
  with a thick-oxide nMOS.
- The window bench's power-down operating point failed at slow (a singular matrix at a node of the
  replica's R1), and a start from zero with ``uic`` stopped typ sample 1 with 'timestep too small' in Q1.
  The push source now starts at 0 V, so the bench's operating point is the wake bench's.
- With 50 ns steps the window bench stopped with 'timestep too small' in Q1 at 15.2 us at typ. It runs
  at 10 ns, which also took the least CPU time (52 s against 93 s at 20 ns).

After the enable path was merged, the wake at slow, the toggle at fast, the loop at fast, the wake into
10 pF at fast and the EN pulses at fast and fast_cold stopped with 'timestep too small' in a core npn,
0.69 us after the enable edge at fast. The window comparators were switching there, and their outputs
swung at 45 V/us through 0.5 um hysteresis switches. Switches of 4 um length stopped all but one EN pulse
run at fast, and 55 fF MIM capacitors on the comparators' output nodes HIGHO and LOWO stopped the rest.
The wake, toggle and EN pulse benches then ran at fast and fast_cold, and the wake at slow, with the same
figures to within 0.5 us (``signoff sim`` of scratch copies, 2026-12-26).

Supply rejection after the READY changes
----------------------------------------

With the new window and enable path the lowest supply rejection at slow_hot fell from 26.3 to 23.0 dB, with
one dip near the loop's crossover (23.6 dB near 65 kHz) and one near 1 MHz (23.0 dB). An AC probe at 1 MHz
read HIGHTAIL and LOWTAIL at -15 dB of the supply while VREF sat at -23 dB. Four changes each moved the
figure by less than 0.5 dB: a 1 pF MIM capacitor from REPHI to VSS, 0.5 and 1 pF from PG to VDD, the
comparator tails mirrored from BIAS, and 55 or 220 fF on the comparators' output nodes. With the input
pairs back at 4 by 8 um the 1 MHz dip went to 34.4 dB, which located it in the comparators.

The cause was headroom. With loads of W/L 1/8 the comparators' drains sat only 0.1 V above their tails at
slow_hot, so the pairs ran in triode, and their gate charge carried the supply into VREF. Loads of W/L 1/2
keep them saturated. The settling check and the preset's detector had a sink on BIAS that sat in triode
against an NT copy, with its drain following NT's supply ripple, and that cost about 0.5 dB near the
crossover. Both now mirror a BIAS copy against a sink on NT, so the device on BIAS stays saturated. The
lowest rejection reads 31.3, 29.3, 31.7, 27.1 and 31.4 dB at typ, slow, fast, slow_hot and fast_cold
(``signoff sim signoff/plumbvref.toml psrr``, 2026-12-26, on the merged macro before the edge capacitors
of the numerical fix).

Enable latch, off time and wake preset
--------------------------------------

With EN high, the latch used to have a second solution with ENB near mid-rail, 0.53 V at slow and 0.61 V
at fast, and the macro stayed off until disturbed. WAITED was reset by ENI, so ENI, WAITED and ENB formed
a loop that could balance. RESTART, an inverter of ENB that trips near a third of VDD, now resets WAITED.
WAITED is then high at any ENB above that level, and the pull-up of ENB needs both ENI and WAITED low,
which no DC solution with EN high gives. The power-down block alone solved to ENB below 21 uV at all five
corners from three deliberately bad starting guesses, where the old latch read 0.527 V at slow and
0.608 V at fast.

The minimum off time is now ten rppd units, about 1 MΩ, charging a 0.89 pF MIM capacitor. The gate that
reads WAITED is a wide pMOS pair against a weak nMOS, which switches near 0.6 VDD and lower at ss, where
the RC is longer. The off time reads 0.96, 1.02, 0.94, 1.18 and 0.80 us at typ, slow, fast, slow_hot and
fast_cold (``enpulse``, EN low for 20 ns), where the subthreshold pMOS gave 1.0 to 4.0 us. A first gate
that switched lower at fast spread it from 0.65 to 1.14 us.

The wake preset no longer depends on the enable edge. A detector compares BIAS with NT, and while BIAS is
more than about 25 mV below NT it holds SHOT high and the bypass ties BIAS to the preset leg. The bypass
stays on for about 2 us after the detector releases, and the preset leg runs only while SHOT is high, which
saves its 1.2 uA while enabled. Failures on the way:

- DETECT waited for NT to come up, and the preset started about 1 us late. DETECT now starts high in
  power-down and ENB releases SHOT.
- At fast the thin bypass leaked BIAS into the idle leg at 0 V, and the preset cycled every 12 us. A
  thick-oxide bypass left BIAS 11 mV short of the preset at slow and failed the psrr bench's handback
  check. The bypass is now two thin devices whose middle follows NT between presets.
- A whole-range supply step moves NT by about 10 mV, which fired an 8 mV detector. Its threshold is now
  about 25 mV.
- The power-down current reached 62.9 nA at fast. A thin inverter on SHOT leaked 8 nA, kit gates in the
  RAW stage about 8 nA, and every thin nMOS with its drain at VDD and its gate at VSS about 2 nA. Thick-oxide
  switches and a RAW stage of our own bring ipd at fast to 42 to 44 nA.
- Three pMOS mirror nodes floated in power-down and the operating point failed at fast_cold. They are now
  held at VDD.
- The step bench stopped at 200.6 us at typ with 20 ns steps. Removing either the settling check or the
  new preset let it pass, so no single device is at fault. It runs at 10 ns.

Loop settling check
-------------------

The replica follows PG, so it cannot tell a loop that is still moving, and READY rose at 50.5 us with
VREF 2.2% high when a weak preset left BIAS far below NT at slow. The ready block now compares BIAS with
NT both ways, about 24 mV at typ since the first full sign-off (below), and RAW needs both comparators
quiet. Each comparison mirrors a BIAS copy against a sink on NT, so the device on BIAS stays saturated
(see the supply rejection above). In a scratch deck at slow that held the preset off with a test switch,
the old design raised READY 58.4 us after the edge with VREF 2.19% off, and the new one, with the 8 mV window of that
time, waited until 85.8 us with at most 0.49% while READY was high. The check draws about 0.25 uA at typ. Its branches run near
60 nA, so it answers in microseconds, not the 0.3 us we aimed at. It guards the held bias only. A check
that sees any motion of the loop, the replica against a low-passed copy of itself, was not built.

An operating point with EN high
-------------------------------

With the latch fixed, a deck that solves the macro's operating point with EN high finds no solution by
Newton, gmin stepping or source stepping at any of the five corners. The npn's thermal node receives NaN
in the first Newton iterations. More iterations and steps (``itl1=2000 gminsteps=200 srcsteps=200``), a
shunt conductance (``rshunt=1e13``) and a larger gmin (``gmin=1e-10``) failed the same way at typ
(scratch copies of the enabled bench, 2026-12-26). ngspice's default fallback, a 10 us transient from zero,
started the macro at typ, slow, fast and fast_cold and stopped with 'timestep too small' in a core npn at
slow_hot (a copy of the enabled bench with the fallback on, after the numerical fix above and before the
window pairs' loads were widened). The own row ``enabled_start`` stays open in ``signoff/pending``.

Wake-up under mismatch after the READY changes
----------------------------------------------

The first full sign-off of the new READY (``signoff run signoff/plumbvref.toml`` in ``.ci/run`` on a fresh
clone of e7d1bd0, 2026-12-26) lost three mismatch rows. Two of the 30 wake samples at slow (4 and 21) had
READY up only 22.6 and 23.5 us after the edge, sample 21 at fast_cold stopped with 'timestep too small'
in Q1 at 37.6 us, and sample 21 of the dc bench at typ gave no vref. The nominal wake-up had already
grown from 12.7 to 17.1 us at slow and from 15.4 to 19.0 us at slow_hot.

Scratch reruns of the two wake decks with the inner nodes saved point at the settling check. In slow
sample 4 every other flag was good at 24 us, but SETTLELOW stayed high until about 29 us with BIAS only
1.6 mV below NT, and READY rose at about 33 us. In fast_cold sample 21 READY rose near 29 us and fell
again at 37 us as BIAS crept 0.4 mV above NT, and the solver stopped on that edge. The preset leaves BIAS
at PRESET, which mismatch puts a few millivolts from NT, BIAS then relaxes to NT with a time constant of
tens of microseconds, and the check's own offset (16 um² devices, about 1.6 mV of sigma over its mirror
and sinks) can bring its 6 to 8 mV window down to almost nothing. The window is now about 24 mV either way
(NT sinks of half and twice the BIAS copy's W/L), several times that offset and still far inside the
160 mV that the weak preset of finding 22 left. A preset that lands on NT itself, or a bias without the
slow hold, would remove the check's reason altogether. The 2.5 us filter adds to every wake-up and should
become a resistor into a capacitor, so that it stops growing at the slow corners. That was not tried.

With the 24 mV window, slow sample 4 wakes in 16.9 us, but slow sample 21 still takes 23.5 us
(``signoff sim signoff/plumbvref.toml wake --samples 30`` on 9983615, 2026-12-26). A rerun with the inner
nodes saved shows the cause. VREF overshoots its final value by 0.69% at 22 us while the loop settles at
slow, the upper window edge of that sample lies 0.47% above the final value, and HIOK stays low until
the overshoot has decayed near 29 us. The filter then adds about 3 us. The loop's overshoot and slow tail
at slow, together with the filter, have to come down before the wake row holds in every sample. The
sections below do that (wake-up time after the READY changes).

Two more failures of the same runs had one cause. Sample 21 of the dc bench at typ settled to 0.652 V in
its transient, but the handed-back operating point failed with NaN, so the sigma row got no vref from it.
At fast, the window bench stopped with 'timestep too small' during the pull, so both edges there read
their failing values. In both, a window comparator sat at its edge and cycled, which the next section
explains and removes.

Window hysteresis from the replica's taps
-----------------------------------------

The window comparators used to get their hysteresis from about 2 nA switched into the pair's own nodes,
into the diode node through a switch gated by HIBAD and into the output node through a switch gated by
HIOK, the analog output of the second stage. Both switches shared one source node. In dc sample 21 at
typ, VREF settled about 0.45% under REPHI, where that part's upper comparator balanced. HIOK came to
rest near 0.71 V, which left the switch on the output node off, and the 2 nA then had to recharge the
shared source by 0.3 V before either side took it. The comparator cycled with HIBAD swinging between 0.22
and 1.12 V for the whole 100 us, and the operating point handed back from that transient failed with
NaN. That is why the sigma row lost the sample.

Gating the output switch from a logic level instead (a second inverter) removed the dead band but made
things worse. The switch's gate overlap, about 7 fF at 4 um length, kicked the output node by more than
0.1 V against each new decision, and the dc sample then ran for minutes without reaching 30 us. Moving
all the switched current to the diode node did not help, because the mirror copies the kick to the
output.

The hysteresis now comes from the replica. The window resistor has two end pieces of about 0.55 kΩ, so
REPHIRET and REPLORET lie about 0.1% of VREF inside REPHI and REPLO. Each comparator's reference gate
(HIGHREF, LOWREF) is connected to its edge tap while VREF is inside the window and to its return tap
once VREF has left, through transmission gates driven by complementary logic levels. With 0.5 by 0.5 um
gates their channel charge moved HIGHREF by more than the 0.5 mV between the taps, and the comparator
toggled five times in 60 ns at each edge of the window bench at typ, which stopped typ sample 4 with
'timestep too small' at the upper edge. Gates of the minimum 0.15 by 0.13 um switch once. The 19 nA
bias leg and the switches of the old scheme are gone. The taps give about 0.08% of static hysteresis.
At the window bench's slew of about 0.07% per microsecond the comparator's own delay adds about as much
again each way, so the upper comparator trips at +0.56% and returns at +0.27% at typ. Sample 21 now settles with
HIOK at 1.17 V and READY high from 20 us, and its operating point hands back 9 uV from the transient
(scratch copy of ``dc`` at typ, seed 21, 2026-12-26).

The window bench now runs at fast, where it stopped with 'timestep too small' at node EN during the
pull, and READY comes back after both the push and the pull at all five corners. The edges first lay
about 0.1% closer to VREF than with the current hysteresis, which had moved each trip point out by its
own 0.35 mV. With the larger loads and the wider window of the next section, the closing run reads
0.64 to 0.71% (upper) and 0.56 to 0.64% (lower) at the five corners, and over 12 samples each at typ and
slow_hot 0.41 to 0.77% and 0.47 to 0.86%, with no fall of READY in any hold (``.ci/run`` on a fresh clone
of 2e08603, 2026-12-26). Over 100 samples at slow_hot, before those two changes, the upper edge read
0.24 to 1.05% (0.170% sigma) and the lower edge 0.26 to 0.92% (0.155% sigma), two upper edges lay above
1.0%, and one part raised READY too late for the bench's hold (``signoff sim signoff/plumbvref.toml
window --corner slow_hot --samples 100`` on 0e22156). That spread stays open in ``signoff/pending``.

Comparator offset and the window's width
----------------------------------------

The first full sign-off with the new hysteresis (``.ci/run`` on a fresh clone of 99c055a, 2026-12-26,
stopped after the wake bench) lost sample 29 at slow and at fast_cold: READY never rose at slow, and at
fast_cold it rose and fell again. In that part the replica's copies sit 0.33% low against MO, so REPHI
lay only 0.30% above the settled VREF, and the upper comparator held READY low with VREF 0.22% below
its reference, an input offset of about 1.5 mV. At 2 by 4 um the comparators' pMOS loads gave most of
that offset: their threshold mismatch reaches the input scaled by the loads' transconductance over the
pair's, about half, where the pair's own 128 um² give 0.3 mV. Loads of 4 by 8 um, four times the area at
the same W/L of 1/2, halve that share and keep the pairs' drain headroom. The mirror pole moves from
about 20 to about 90 ns, still well inside the comparators' response.

With those loads slow sample 29 woke in 20.8 us, because VREF overshoots by 0.7% at slow after the
hand-off, and its upper edge then lay about 0.2% above the settled VREF. The window resistor's middle
piece went from 13.75 to 14.85 um, which widens the window by about 0.05% a side, and sample 29 now wakes
in 19.8 us at slow (scratch copies of the wake deck with seed 29, 2026-12-26). READY rises at 23.5 us
with VREF 0.47% high, falls at 24.3 us as the replica settles faster than VREF, and rises for good at
30 us. That is the thinnest margin of the wake rows, and it rests on the loop's overshoot, which the
faded hand-off (below) did not remove without breaking slow supply ramps.

Numerical stops on a slow ramp
------------------------------

The 1 ms supply ramp at slow stopped with 'timestep too small' in Q1 at 888.5 us in the full sign-off of
af3f086, and at 960 us after the change above, both times while a window comparator was switching on the
rising supply. A shunt of 10 TΩ from every node to ground (``rshunt=1e13``) and a tighter truncation
check (``trtol=1``) each let the run finish, with figures that agree to 1e-6. The shunt adds at most tens
of picoamperes to any current, and it also carried the window bench at fast past its stop in the old
design. With the shunt in place, slow sample 7 of the wake bench still stopped at 21.5 us, just as its
low comparator switched (on a state of the macro with the faded hand-off described below, which was not
kept). ``trtol=3``, ``trtol=1`` and ``gmin=1e-11`` each let it finish with the same wake-up time to 0.1 ns
and in the same run time. The next full sign-off then stopped slow sample 4 at 22.6 us, again as the low
comparator switched, and at exactly the same time with ``itl4=100``, ``trtol=1``, ``rshunt=1e12`` or
``method=trap``. ``abstol=1e-11``, ``gmin=1e-11`` and ``maxord=1`` each let it finish with a wake-up of
13.83 to 13.86 us. With ``abstol=1e-11`` in every run, though, the loop bench stopped at slow and the
tempco bench at slow and slow_hot, all in Q1, where none had stopped before (``.ci/run`` on a fresh clone
of a719064, stopped after the wake bench). Every run of both configurations now uses ``rshunt=1e13
trtol=3``, and the wake and EN pulse benches add ``abstol=1e-11``, a current tolerance of 10 pA, far
below every current figure they give. The EN pulse bench needed it after its 2 us pulse at slow stopped
at 53.7 us in the next full sign-off (fresh clone of 3a0c3f4, stopped after the window bench). A larger gmin was not taken, because it adds a leak across every junction to the
power-down current, and first-order integration would cost accuracy everywhere. These stops move from
run to run with the options, so they are not cured, only avoided in the runs the sign-off makes.

Two more failures of the same runs are open. Sample 21 of the dc bench at typ settles to 0.652 V in its
transient, but the handed-back operating point then fails with NaN, so the sigma row gets no vref from it.
At fast, READY had not come back 15 us after the window bench's upward push, so the lower edge there reads
its failing value and the own row ``window_low`` misses at fast. The causes were not looked into.

Wake-up time after the READY changes
------------------------------------

After the READY and preset changes the nominal wake-up took 17.1 us at slow and 19.0 us at slow_hot,
against 12.7 and 15.4 us at 2fa4c18, and slow sample 21 took 23.5 us. Scratch reruns of the slow deck
with the inner nodes saved found three causes.

The filter charged its 0.29 pF from a quarter NT unit. At slow NT's current is low and the thick-oxide
DELAYB inverter switches near 0.68 V, so READY came 4.8 us after RAW, against 2.5 us at typ. The filter is
now five rppd units (500 kΩ) from VDD into about 2 pF of MIM. A scratch deck of the filter alone put the
delay between 0.76 us (fast_cold) and 1.2 us (slow). It draws no current once charged.

WTAIL, the tail of the VA - VB window, floated in power-down, and the operating point left it near 1.0 V
in some runs and near 0.06 V in others, for the same netlist and corner. HEADOK, and with it the
hand-off, waits for WTAIL, and from 1.0 V the window's 60 nA tail needed about 0.8 us to bring it down,
so the hand-off at slow came at 12.4 us or at 11.5 us. Both window tails are now parked at VSS in
power-down. The parks cost power-down current, though. With their sources at VSS the four window
devices leak from their drains near VDD, and ipd at fast rose from 43.9 to 68 nA, above the stretch
row's 50 nA (the closing ``.ci/run`` on a fresh clone of 2e08603). A scratch copy of the wake deck at fast
without the parks read 39.1 nA. The parks that replaced them are described in the next section but
one.

The start also comes later than at 2fa4c18 because NT carries about three times the gate area it had
(191 against 66 um², from the window comparators, the settling check and the wake detector), so NT was
at 0.106 V 0.5 us after the edge instead of 0.179 V. The enable latch is not the cause: ENB falls within
22 ns of EN (13 ns at 2fa4c18).

With the filter, the parked tails and the window's new hysteresis (above), the wake-up takes 13.5 us at
slow, and slow sample 21 takes 13.6 us with VREF 0.51% from its final value as READY rises (``signoff sim
signoff/plumbvref.toml wake --corner slow`` and a scratch copy of its deck with seed 21, 2026-12-26).

We also tried to shorten the loop's recovery after the hand-off, and kept none of it. While the injector
runs, the amplifier's second stage carries its current as well, so when KICK falls PG jumps up by 25 to
50 mV, the 60 nA tail slews it back at about 20 mV/us, and VREF overshoots by about 0.7% at slow. Fading
the injector out over about 1.5 us, tying VB to VA while KICK is high and adding two tail units while the
injector fades brought the overshoot to 0.24% and the slow wake-up to 12.6 us. But with EN tied high on
supply ramps of 100 us and 1 ms at slow and slow_hot, KICK stayed high, the tie held VA and VB together,
and VREF ended near 0 V. The extra tail mirrored from BIAS also left the held bias about 2 mV low when it
was cut, which moved the loop bench's handed-back operating point by up to 0.2 mV. The fade alone gained
0.2 us in slow sample 21. The overshoot stays, and the window now has room for it.

Power-down current of the window tails
--------------------------------------

The nMOS parks that hold WTAIL and WTAIL2 at VSS in power-down raised ipd at fast from 43.9 to 68 nA
(above). A scratch operating point of one macro at fast 85 C with EN low, each block on a supply of its
own, put 17.5 nA in the ready block, 8.8 nA in the power-down block, 5.6 nA in the start-up, 5.1 nA in the
amplifier and 2.2 nA in the core, 39.2 nA in all with the parks below. Printing every device's drain
current in the ready block showed two paths: the four window devices, with VA and VB parked at VSS,
their sources at VSS and their drains near VDD, and the headroom inverter's quarter-unit sink on NT,
3.2 nA with its drain at VDD.

We parked each tail with a pMOS from the tail to VSS, gate on ENI, and returned the window tail and the
headroom inverter's sink through the comparators' thick-oxide tail switch. The pMOS pulls the tail down
but turns itself off near VSS, so the tail rested at 0.17 V at fast 85 C with the window devices off, and
ipd at fast read 34.3 nA with the nominal wake-ups unchanged (``signoff sim signoff/plumbvref.toml wake
--corner typ,slow,slow_hot,fast --samples 0``, 2026-12-26). But the whole sign-off then stopped in 23 of
the 30 wake-up samples at slow: the transient's initial operating point failed with 'timestep too small'
in a core npn. At -20 C only femtoampere leakages set the tail's level, which is probably why Newton did
not find it. A scratch rerun of slow sample 1 failed with the pMOS parks alone and ran with the nMOS parks back.

We then kept the nMOS parks and moved only the headroom inverter's sink onto the tail switch, which read
64.5 nA at fast in a scratch rerun of the fast wake deck. The next whole sign-off stopped again: slow
wake-up sample 25 at its initial operating point, and typ dc sample 1 with 'timestep too small' in Q1 at
14.5 us (that run also had the dc bench's transients shortened to 80 and 110 us). Both changes were taken
back, and the ready block is the one of the closing run of 2e08603, with ipd at fast near 68 nA against
the stretch row's 50 nA (``signoff/pending``, key ``ipd_fast``). ngspice names a core npn in each of
these stops, and any change to the netlist moves the solver's path; a park that leaves the tails at a
node defined only by leakage cannot be signed off while ngspice stops on it.

The sign-off's cost
-------------------

The whole sign-off took 16,530 CPU seconds (the closing run of 2e08603), and a machine with two cores
would have needed more than two hours. Nearly all of it was transient time, and every bench capped the
step at 10 ns, so a run cost about 100 steps per microsecond simulated, whether the waveform moved or
not. Scratch reruns of the generated decks at slow_hot (ngspice's own CPU time, one run at a time) gave:

======================  =========  =========  =========
Bench, largest step     10 ns      50 ns      100 ns
======================  =========  =========  =========
wake, CPU seconds       35.6       19.5       13.4
wake, t_wake_us         16.32      16.35      16.40
window, CPU seconds     87.1       39.9       31.8
window, upper edge      0.711%     0.707%     0.690%
window, lower edge      0.638%     0.640%     0.664%
======================  =========  =========  =========

At 50 ns the figures stay within a few thousandths of a per cent and of a microsecond of the 10 ns runs,
and 100 ns moves the window edges by 0.02 to 0.03 points, so the benches now step at 50 ns at most. The
10 ns cap had been set because 50 and 100 ns steps stopped with 'timestep too small' on an npn's thermal
node, before the solver options of the sign-off were in place. A whole ``signoff run
signoff/plumbvref.toml`` at 50 ns ran every bench but two without a stop: wake-up samples 16 and 25 at
slow and sample 5 at fast_cold stopped in a core npn near 20 us, and the model bench's transistor sweep
at typ stopped at 35 C. At 20 and 25 ns all 60 wake-up samples of slow and fast_cold ran, so the wake
bench and the model bench's transistor runs step at 25 ns at most. The window bench followed: 100 samples
at slow_hot at 50 ns (for the datasheet's spread) stopped the same way in samples 54, 70, 75 and 92 near
20 us, and all four ran at 25 ns and at 10 ns, with edges within 0.004% of each other.

The core's configuration judges vref alone, so its dc runs now simulate the wake-up macro and not the
held starts that ``dc_starts`` judges in the macro's configuration. Shorter dc transients (80 us for a
mismatch sample, 110 us for the starts) were tried once, in the same run as a change to the ready block,
and typ sample 1 then stopped in Q1 at 14.5 us, so the dc bench keeps 100 and 150 us.

With these steps the closing ``.ci/run`` (0df65ad) read 9,699 seconds by bench, and two more of the same
netlists and benches (19972bc, fd7ca17) 10,151 and 10,913 seconds, with the same figures. The sign-off now
sits at its budget of 10,000 CPU seconds, not within it; the held bias, whose settling sets the DC transients'
length, is the lever left.

The restart block and its two benches raised the closing ``.ci/run`` (6150b0b) to 11,656 seconds by
bench and 11,700 CPU seconds. The dropout and zero-state start benches take 436 seconds of it. Against the closing
run of 0df65ad, the window bench took 1,727 seconds (1,288), the wake bench 1,966 (1,857), the EN pulse
bench 401 (310), the loop bench 418 (355), the dc bench 1,575 (1,461) and the Miller fault's wake-up runs
408 (82), with gmin at 1e-13 in every run and the dc bench's currents converged to 10 pA. Why the Miller
fault's runs took five times as long was not looked into, and the cost was not worked on here.
