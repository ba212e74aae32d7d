# plumbvref

plumbvref is a sub-1 V bandgap reference hard macro on IHP SG13G2 for the always-on domain of an image
sensor. It gives about 0.66 V from a 1.1 to 1.32 V supply, draws 23.2 uA at typ, and wakes from
power-down to 1% of its final output with READY high within 8.7 to 16.3 us over the corners. The core
averages a Vbe source and a mirrored PTAT voltage through two equal resistors, as in *A bandgap reference
for 90nm and beyond* (Figures 5 to 8), with the two diode legs run at a current ratio of 32 so that the
npn mismatch stays small against the output.

```
            VDD ────┬──────────────┬─────────────────┬──────────────┬──────────────┐
                    │              │                 │              │              │
 EN ──► plumbvref_pd ──ENI, ENB──► every block       │              │              │
        (PG parked)                │                 │              │              │
                    │   PG  ┌──────┴───────┐   ┌─────┴──────┐  ┌────┴────────┐ ┌───┴──────────┐
                    └──────►│plumbvref_core│   │plumbvref_  │  │plumbvref_   │ │plumbvref_    │
                            │ MA MB MO     │   │amp         │  │startup      │ │ready         │
                            │ Q1 + 8 Q0    ├VA►│ INN        │  │ PTAT ref,   │ │ VREF replica,│
                            │ R0 R1 R2 R3  ├VB►│ INP    PG ─┼─►│ hand-off,   │ │ VA-VB window,├──► READY
                            └──────┬───────┘   │ NT sinks   │  │ injector    │ │ headroom, NOR│
                                   │           └─────┬──────┘  └──────┬──────┘ └──────────────┘
                                   │             D1, X, DETOK    SENSE, PB, HEADOK
                                   │                 │   ┌──────────────┐│
                                   │                 └───┤plumbvref_    ├┘
                                   │                     │restart       │
                                   └──► VREF             └──────────────┘
                                       NT, KICK, HEADOK between start-up and ready
```

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.1 to 1.32 V |
| VSS | supply | ground and substrate |
| EN | input | high enables, low powers down |
| VREF | output | about 0.66 V, unbuffered, 550 kΩ source, for 2 pF |
| READY | output | high only while the loop regulates and VREF is within about 0.7% of the replica, so within 1% of its final value in all but a few parts in a hundred and but for about 0.5 us after a supply dropout to 0.8 V at fast_cold (datasheet, wake-up and READY), low in power-down |

READY compares VREF with an unloaded replica of the output leg, two PG copies into R1 and the bridge at
half scale, and is high while VREF lies within about 0.6 to 0.7% of it on either side. Once VREF has left
the window, each comparator takes a return tap about 0.08% further in, which gives the flag its
hysteresis. Beside that window it needs the core current past the start-up's hand-off, VA - VB within
about 10 mV either way, amplifier headroom, and the amplifier's held bias within about 24 mV of NT, all
for about 1 us, timed by a resistor into a capacitor. Any of them dropping takes READY low at once, so it falls
when the supply sinks below the regulating level, a load slows VREF or the loop is still moving. Every
power-down lasts at least about 1 us, set by a resistor into a capacitor.

A self-biased core can also stop with EN high, after a supply dropout for example, with VA and VB near
VSS. Then the amplifier's input pair carries nothing and its second stage holds PG up against the
injector. The restart block frees it: once the start-up's copy of the core current has stayed below its
threshold for 1.0 to 4.1 us with the amplifier's headroom good, a current on the amplifier's load diode
and a follower on X let go of PG, and the amplifier's bias is preset as at an enable edge. A wake-up from
power-down hands off sooner than that and does not use it.

## Results

The core is drawn (`layout/plumbvref_core.py`) and every figure below comes from the macro with the
extracted core inside it, the other blocks as schematics with estimated wire loads, and 2 pF on VREF
unless the row says 10 pF. All figures come from one run, `signoff run signoff/plumbvref.toml` in `.ci/run`
on a fresh clone of 6150b0b (2026-12-27), except where a note says otherwise. The corners are typ (tt,
1.2 V, 27 C), slow (ss, wcs resistors, capacitors and npn, 1.1 V, -20 C), fast (ff, bcs, 1.32 V, 85 C),
slow_hot (ss, wcs, 1.1 V, 85 C) and fast_cold (ff, bcs, 1.32 V, -20 C).

| Row | Limit | typ | slow | fast | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|---|
| vref, vref_corners | 0.60 to 0.75 V | 0.6602 V | 0.6627 V | 0.6577 V | 0.6627 V | 0.6588 V | dc |
| sigma, 50 mismatch samples | at most 8 mV | 7.21 mV |  |  |  |  | dc |
| tc (box, -20 to 85 C) | at most 60 ppm/C | 12.6 | 6.0 | 15.1 | 6.0 | 15.1 | tempco |
| tc_typ (stretch) | at most 30 ppm/C | 12.6 |  |  |  |  | tempco |
| line, 1.1 to 1.32 V | at most 5 mV/V | 3.60 | 2.63 | 3.97 | 4.87 | 2.41 | line |
| pm | at least 55 deg | 70.8 | 72.9 | 68.1 | 73.0 | 67.9 | loop |
| pm_10p (own), 10 pF on VREF | at least 55 deg | 76.3 | 78.3 | 73.7 | 76.4 | 73.9 | loop |
| crossover (no limit) |  | 100 kHz | 94 kHz | 108 kHz | 65 kHz | 159 kHz | loop |
| psrr_min (own), 1 Hz to 10 MHz | at least 26 dB | 31.3 | 29.3 | 31.4 | 27.1 | 30.8 | psrr |
| wake | at most 20 us | 11.4 | 13.4 | 9.8 | 16.3 | 8.7 | wake |
| wake_mismatch, 30 samples | every sample started |  | 30 of 30, 12.9 to 19.7 us |  |  |  | wake |
| ramp, 1 us and 1 ms | started | both | both | both | both | both | ramp |
| idd (limit at typ) | at most 30 uA | 23.2 | 18.5 | 29.8 | 22.5 | 24.8 | wake |
| ipd (stretch) | at most 50 nA at fast | 3.6 nA | 0.32 nA | 68 nA | 7.5 nA | 7.2 nA | wake |
| model (1) | at most 3 mV | 0.159 | 0.155 | 0.223 | 0.155 | 0.223 | model |
| model_wake_2p (own) (1) | at most 1 us | 0.000 | 0.000 | 0.025 | 0.000 | 0.000 | model |
| model_wake_10p (own) (1) | at most 1 us | 0.000 | 0.000 | 0.025 | 0.025 | 0.025 | model |
| model_step (own), 60 mV supply step (1) | at most 0.3 points | 0.146 | 0.111 | 0.159 | 0.072 | 0.128 | model |
| dc_starts (own) | three starts within 1 mV | 6e-05 mV | 1e-05 mV | 1e-05 mV | 2e-05 mV | 3e-07 mV | dc |
| en_toggle (own) | started | yes | yes | yes | yes | yes | toggle |
| ready_wake (own) | VREF within 1% at READY | 0.58% | 0.47% | 0.72% | 0.41% | 0.41% | wake |
| ready_wake_10p (own), 10 pF on VREF | worst error while READY high at most 1% | 0.19% | 0.19% | 0.18% | 0.09% | 0.22% | wake |
| ready_wake_mismatch (own), 30 samples | VREF within 1% at READY |  |  |  | 0.35 to 0.51% |  | wake |
| wake_mismatch_fast_cold (own), 30 samples | every sample started |  |  |  |  | 30 of 30 | wake |
| ready_ramp (own), worse of the two ramps | VREF within 1% at READY | 0.45% | 0.39% | 0.53% | 0.48% | 0.33% | ramp |
| ready_ramp_enabled (own), EN tied high, 10 us to 1 ms ramps | worst error while READY high at most 1% |  | 0.40% |  | 0.52% |  | ramp |
| ready_powerdown (own) | READY at most 0.1 V | 0.023 uV | 0.0027 uV | 0.76 uV | 0.021 uV | 0.067 uV | wake |
| handoffs (own) | exactly one | 1 | 1 | 1 | 1 | 1 | wake |
| handoff_ratio (own) | 1.35 to 2.0 | 1.62 | 1.82 | 1.45 | 1.74 | 1.46 | wake |
| brownout_regulating (own) | at most 1.1 V | 1.017 V | 1.052 V | 0.977 V | 0.990 V | 1.032 V | brownout |
| ready_brownout (own) | at most 1% | 0.22% | 0.15% | 0.35% | 0.33% | 0.17% | brownout |
| ready_dip (own), 1.05 V for 2 us | worst error while READY high at most 1% | 0.61% | 0.16% | 0.86% | 0.27% | 0.78% | dip |
| dropout_restart (own), 0.5 V for 20 us, EN held high | within 1%, READY high 150 us after the return | yes | yes | yes | yes | yes | dropout |
| ready_dropout (own), same dropout | worst error while READY high from the return at most 1% | 0.44% | 0.43% | 0.41% | 0.35% | 0.33% | dropout |
| zero_start (own), EN high from the zero-current state, PB at VSS and at VDD | within 1%, READY high 20 us in | yes, 16.8 and 18.2 us | no, 22.0 and 25.0 us | yes, 14.0 and 14.4 us | no, 22.0 and 23.4 us | yes, 12.3 and 13.2 us | zerostart |
| vref_step (own), 60 mV in 1 us | at most 1% | 0.16% | 0.19% | 0.13% | 0.21% | 0.12% | step |
| ready_step (own), 1.1 to 1.32 V in 1 us | worst error while READY high at most 1% | 0.63% | 0.61% | 0.63% | 0.72% | 0.58% | step |
| READY's latency (no limit) |  | 0 us | 0 us | 0 us | 0 us | 0 us | step |
| en_pulse_ready (own), EN low 20 ns, 200 ns, 2 us | worst error while READY high at most 1% | 0.75% | 0.66% | 0.83% | 0.56% | 0.47% | enpulse |
| en_pulse_restart (own), same pulses | within 1%, READY high 20 us after | yes | yes | yes | yes | yes | enpulse |
| en_off_time (own), EN low 20 ns | 0.75 to 1.25 us | 0.96 us | 1.02 us | 0.94 us | 1.18 us | 0.80 us | enpulse |
| VREF overshoot after an EN pulse (no limit) |  | 1.36% | 1.26% | 1.50% | 0.68% | 1.20% | enpulse |
| window_high (own), VREF pushed at about 1 nA/us | 0.4 to 0.8% | 0.67% | 0.70% | 0.65% | 0.71% | 0.65% | window |
| window_low (own), VREF pulled at about 1 nA/us | 0.4 to 0.8% | 0.59% | 0.62% | 0.57% | 0.64% | 0.55% | window |
| window_high_mismatch (own), 12 samples | 0.2 to 0.95% | 0.41 to 0.74% |  |  | 0.46 to 0.77% |  | window |
| window_low_mismatch (own), 12 samples | 0.2 to 0.95% | 0.47 to 0.80% |  |  | 0.51 to 0.86% |  | window |
| ready_chatter (own), READY falls in a 60 us hold, 12 samples | none | 0 |  |  | 0 |  | window |
| enabled_start (own), EN high from the operating point | started | no value | no value | no value | no value | no value | enabled |

The supply current at fast (29.8 uA) lies just under the typical limit of 30 uA, which the
specification sets at typical only. The power-down current at fast (68 nA) misses the stretch row's
50 nA. It was 43.9 nA before the VA - VB window's tails were parked at VSS in power-down: with their
sources at VSS the four window devices leak. Two changes that cut it to 34 and 65 nA were followed by
'timestep too small' stops in the sign-off and were taken back (design notes, power-down current of the window tails). The
restart block adds 0.04 nA there (67.77 against 67.73 nA in a wake run of the macro before it). The stretch
row gates nothing, and `signoff/pending` lists it (key `ipd_fast`).

Margins against those aimed at in the design review (finding 26), from the same run: idd at typ 23.2 uA
(aim 22 uA, missed by 1.2 uA; limit 30), ipd at fast 68 nA (aim 35 nA, missed), line at slow_hot
4.87 mV/V (aim 4, missed; limit 5, 0.13 mV/V of margin), psrr_min at slow_hot 27.1 dB (aim
28 dB, missed; own row 26 dB), and the wake-up at slow_hot over the 30 samples of `ready_wake_mismatch`
at most 17.0 us (aim below 16 us, missed; limit 20 us). `signoff/pending` lists them (key `margins`).

The window rows read READY's edges on VREF moving at about 0.07% a microsecond (1.2 V ramped in 25 us
through 50 MOhm). A slower shift meets them sooner: at a fifth of that rate the edges read 0.53 to 0.57%
(upper) and 0.48 to 0.50% (lower) at the five corners (copies of the window bench, datasheet run K). A DC load on VREF shifts it by about 0.5 mV/nA, so READY falls, and
stays low, at a smaller load than the 13 nA that the datasheet allows for a shift within 1% (datasheet,
wake-up and READY).

The wake_mismatch row's slowest sample, 29 at slow, wakes in 19.7 us, which leaves 0.3 us to the limit
(design notes, comparator offset and the window's width).

(1) The model rows are from the model bench at each corner. The two wake-up rows compare the same
wake-ups into 2 and 10 pF that the fit reads, so they show that the fitted model holds them, not a
prediction (datasheet, Verilog-A model).

The drawn core measures 74.3 by 233.3 um, an area (`plumbvref_core.area_um2`) of 17,325 um² against the
plan's 0.025 mm², and passes both kit DRC decks and LVS in `signoff run signoff/plumbvref_core.toml`
(the closing run above). Its own row, `vref_corners` on the core's configuration, reads the same as the dc bench
above.

![Drawn core](doc/layout.png)

The datasheet, `doc/datasheet.rst`, gives these figures with their sources, and also the noise, the
supply rejection, the DC load, the 300-sample sigma, the Verilog-A model's fit, the supply-ramp and
supply-dip records and the yield estimate on the model, the plots and the macro's estimated area.

Five planted faults, each a patch under tests/faults/ that signoff applies to a copy, show that the
checks catch a designer's slip: the Miller capacitor a hundredth of its size fails `wake`, MO drawn at the
length of an MA unit (schematic and drawing alike, so LVS still matches) drives VREF to about 1.04 V and
fails `vref`, the ready block's window edges exchanged (the lower taps on the high comparator, the upper
ones on the low comparator) keeps READY low and fails `ready_wake_10p`, the middle piece of the window
resistor drawn at twice its length moves both edges out to about 1.2% and fails `window_high`, and Q1
wired into the Q0 group in the drawing fails LVS
of the core.

Rows still missed, and parts not built yet, are listed in `signoff/pending`, which CI prints. The
design notes in `doc/design_notes.rst` give the cause of each design failure met so far, and
`doc/design_review.rst` maps the review findings to the runs that cover them.

## Sign-off cost

The whole sign-off is budgeted at 10,000 CPU seconds, so that CI can land on a machine with two cores.
`make cost` prints the seconds of the last `signoff run` of each configuration by bench and check, which
`tools/cost.py` reads from build/signoff/NAME. signoff records no CPU time, so every figure is a wall
time. A bench's is the sum over its runs, each from the creation of its run.log to the last line written
into it, and any other check's is the one that report.json gives it. Every run is one single-threaded
simulation, so its wall time equals its CPU time on an idle core and overstates it on a busy machine.

The dc bench simulates one macro in each mismatch sample, the wake-up from power-down, through 100 us.
The starts with PG held at VSS and at VDD run only in the nominal run at each corner, through 150 us,
because under mismatch they would be other parts; the core's configuration judges vref alone and runs the
wake-up macro only (it sets `vref_only` in its `[spice] init`). The deck takes a run as a mismatch sample
only when run.sp lists a mismatch section and two equal probe transistors drew different thresholds, and
gives failing figures where the two signs disagree. Every bench caps its time step at 50 ns, the wake,
window and dropout benches and the model bench's transistor runs at 25 ns, and the zero-state start bench
at 20 ns (design notes, the sign-off's cost, and zero-current state with EN high).

The closing run, `.ci/run` on a fresh clone of 6150b0b (2026-12-27, eight cores, nothing else running,
an empty HOME), took 27 minutes 36 seconds of wall time and 11,700 CPU seconds (`/usr/bin/time`, user and
system, the tests and the layout included). `make cost` in that clone gave:

| Configuration | Bench or check | Runs | Seconds | From |
|---|---|---:|---:|---|
| plumbvref | wake | 100 | 1966 | log file times |
| plumbvref | window | 29 | 1727 | log file times |
| plumbvref | dc | 55 | 1575 | log file times |
| plumbvref | model | 5 | 1319 | log file times |
| plumbvref | tempco | 5 | 642 | log file times |
| plumbvref | line | 5 | 532 | log file times |
| plumbvref | brownout | 5 | 500 | log file times |
| plumbvref | ramp | 14 | 495 | log file times |
| plumbvref | loop | 10 | 418 | log file times |
| plumbvref | wake (fault miller_capacitor_too_small) | 5 | 408 | log file times |
| plumbvref | enpulse | 15 | 401 | log file times |
| plumbvref | window (fault upper_edge_resistor_doubled) | 5 | 294 | log file times |
| plumbvref | dropout | 5 | 266 | log file times |
| plumbvref | step | 5 | 224 | log file times |
| plumbvref | zerostart | 10 | 170 | log file times |
| plumbvref | dip | 5 | 137 | log file times |
| plumbvref | dc (fault mo_at_unit_length) | 1 | 121 | log file times |
| plumbvref | toggle | 5 | 99 | log file times |
| plumbvref | wake (fault ready_window_edges_exchanged) | 5 | 95 | log file times |
| plumbvref | enabled | 5 | 83 | log file times |
| plumbvref | psrr | 5 | 83 | log file times |
| plumbvref | build (fault mo_at_unit_length) | 1 | 2 | log file times |
| plumbvref | patch (fault mo_at_unit_length) | 1 | 0 | log file times |
| plumbvref | patch (fault upper_edge_resistor_doubled) | 1 | 0 | log file times |
| plumbvref | patch (fault ready_window_edges_exchanged) | 1 | 0 | log file times |
| plumbvref | patch (fault miller_capacitor_too_small) | 1 | 0 | log file times |
| plumbvref_core | dc | 5 | 88 | log file times |
| plumbvref_core | drc |  | 8 | report.json, the check's wall time |
| plumbvref_core | build (fault q1_in_q0_group) | 1 | 3 | log file times |
| plumbvref_core | lvs |  | 1 | report.json, the check's wall time |
| plumbvref_core | pex |  | 1 | report.json, the check's wall time |
| plumbvref_core | lvs (fault q1_in_q0_group) |  | 1 | report.json, the check's wall time |
| plumbvref_core | lock |  | 0 | report.json, the check's wall time |
| plumbvref_core | patch (fault q1_in_q0_group) | 1 | 0 | log file times |
| all | total | | 11656 | |

That is over the budget. Before the restart block and its two benches, five `.ci/run` of the same netlists
read 9,699 to 10,913 seconds by bench. The dropout and zero-state start benches add 436 seconds, and the
window, wake, loop and EN pulse benches and the Miller fault's wake-up runs took longer than before, with
gmin at 1e-13 in every run and the dc bench's currents converged to 10 pA. The budget is not met
(`signoff/pending`, key `signoff_cost`). On a machine with two cores the sign-off would take about 100
minutes. The noise and load benches have no row and do not run in the sign-off.
## Set-up

The main job runs dc, tempco, line, loop and wake at the typical corner, with the drawn core extracted:

    make typ

The tests, which CI runs through `.ci/run`:

    make test

Both need the project's sign-off command `signoff` on the PATH, ngspice 45, OpenVAF, KLayout with the
kit's PCells, and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`). The tests use Debian's
python3-pytest, and the plots python3-matplotlib. Only a `SIGNOFF PASS` verdict of `signoff run
signoff/plumbvref.toml` signs the macro off. `.ci/run` in a fresh clone of 6150b0b (2026-12-27) passed in
28 minutes. The macro's configuration ended in `SIGNOFF OPEN`: 42 of 44 spec items and 4 of 4 faults
passed, and the two open items are the own rows `enabled_start`, whose operating point ngspice cannot
solve, and `zero_start`, missed at slow and slow_hot after three recorded attempts.
The core's configuration ended in `SIGNOFF PASS` (DRC, LVS, extraction, its row at five corners and its
fault). `signoff/pending` also holds a script of our own for two of the kit's rules, which signoff's DRC
already checks with the kit's decks, the window's spread against the 0.12% aimed at, the power-down
current at fast against the stretch row, the margins aimed at in the design review, the sign-off's CPU
cost, which reads 11,656 seconds against its budget of 10,000, and READY after a dropout to 0.8 V at
fast_cold, where it was high for about 0.5 us with VREF 3.1% low.

Every target that simulates first draws the core into `build/gds/plumbvref_core.gds`. The other targets:

| Target | What it does |
|---|---|
| `make wake CORNER=slow_hot VDD=1.1 TEMP=85` | one wake-up from power-down at one corner of the locked limits |
| `make model CORNER=slow` | fits the Verilog-A model at one corner, compiles it with OpenVAF and compares it with the transistors |
| `make layout` | `signoff run signoff/plumbvref_core.toml`: DRC, LVS, extraction and the core's row with the macro around it |
| `make cost` | the seconds of the last `signoff run` of each configuration, by bench and check |
| `make picture` | redraws `doc/layout.png` |
| `make sigma` | 300 mismatch samples of the dc bench at typ, and the sigma with its 95% interval |
| `make records` | the model at every corner, then supply ramps of 1 us to 10 ms and supply dips on it, and one dip and the 1 ms ramp at typ on the transistors beside it, into `doc/model_records.rst` |
| `make yield` | 10,000 samples of the model for the output window and the wake-up, spread by the dc samples of `make sigma` and 30 wake samples at slow, into `doc/model_yield.rst` |
| `make plots` | reruns tempco at the five corners and wake, loop, brownout and psrr at typ, and redraws the datasheet's plots with `doc/plots.py` |

The files that `make records`, `make yield`, `make plots` and `make picture` write under doc/ are generated
and committed with their generators.

## Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and the top cell `plumbvref` |
| layout/ | the KLayout script that draws the core, and the one that draws its picture |
| bench/ | ngspice decks, one a figure group |
| model/ | the Verilog-A model, the model bench that fits and compares it, the records and yield on it, and the sigma script |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the copies of the locked limits, and the pending list |
| tools/ | the script that reads a sign-off's seconds by bench and check |
| doc/ | datasheet, design review table, design notes, the plots with the script that draws them, and the layout picture |
| tests/ | pytest tests of the Makefile, the benches' measurements, the model's scripts and the plots, with inputs in tests/cases/ and planted faults in tests/faults/ |
