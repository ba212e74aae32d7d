# plumbvref

plumbvref is a sub-1 V bandgap reference hard macro on IHP SG13G2 for the always-on domain of an image
sensor. It gives about 0.66 V from a 1.1 to 1.32 V supply, draws 20 uA, and wakes from power-down to 1%
of its final output with READY high within 16 us at every corner. The core averages a Vbe source and a
mirrored PTAT voltage through two equal resistors, as in *A bandgap reference for 90nm and beyond*
(Figures 5 to 8), with the two diode legs run at a current ratio of 32 so that the npn mismatch stays
small against the output.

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
                                   │           └────────────┘  └─────────────┘ └──────────────┘
                                   └──► VREF                 NT, KICK, HEADOK between start-up and ready
```

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.1 to 1.32 V |
| VSS | supply | ground and substrate |
| EN | input | high enables, low powers down |
| VREF | output | about 0.66 V, unbuffered, 550 kΩ source, for 2 pF |
| READY | output | high only while the loop regulates and VREF is within 1% of its final value, low in power-down |

READY compares VREF with an unloaded replica of the output leg, a PG copy into R1 and the bridge at half
scale, and is high while VREF lies within about 0.6% of it on either side. Beside that window it needs
the core current past the start-up's hand-off, VA - VB within about 10 mV either way, and amplifier
headroom, all for about 1 us. Any of them dropping takes READY low at once, so it falls when the supply
sinks below the regulating level or a load slows VREF.

## Results

The core is drawn (`layout/plumbvref_core.py`) and every figure below comes from the macro with the
extracted core inside it, the other blocks as schematics, with 2 pF on VREF. The corner figures
come from one run, `signoff sim signoff/plumbvref.toml dc tempco line loop wake ramp brownout toggle
--samples 0`, on 2026-12-25; the mismatch figures from `signoff run signoff/plumbvref.toml` (note 1). The corners are typ (tt,
1.2 V, 27 C), slow (ss, wcs resistors, capacitors and npn, 1.1 V, -20 C), fast (ff, bcs, 1.32 V, 85 C),
slow_hot (ss, wcs, 1.1 V, 85 C) and fast_cold (ff, bcs, 1.32 V, -20 C).

| Row | Limit | typ | slow | fast | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|---|
| vref, vref_corners | 0.60 to 0.75 V | 0.6605 V | 0.6634 V | 0.6575 V | 0.6626 V | 0.6595 V | dc |
| sigma, 50 mismatch samples | at most 8 mV | 6.7 mV | | | | | dc |
| tc (box, -20 to 85 C) | at most 60 ppm/C | 23.7 | 13.5 | 28.0 | 13.5 | 28.0 | tempco |
| tc_typ (stretch) | at most 30 ppm/C | 23.7 | | | | | tempco |
| line, 1.1 to 1.32 V | at most 5 mV/V | 3.29 | 2.36 | 3.70 | 4.51 | 2.20 | line |
| pm | at least 55 deg | 73.0 | 75.5 | 70.0 | 75.6 | 69.8 | loop |
| crossover (no limit) | | 101 kHz | 95 kHz | 107 kHz | 65 kHz | 158 kHz | loop |
| wake | at most 20 us | 11.4 | 13.5 | 9.9 | 15.6 | 8.8 | wake |
| wake_mismatch, 30 samples | every sample started | | 30 of 30 (1) | | | | wake |
| ramp, 1 us and 1 ms | started | both | both | both | both | both | ramp |
| idd | at most 30 uA | 20.4 | 16.4 | 26.0 | 20.1 | 21.5 | wake |
| ipd (stretch) | at most 50 nA at fast | 2.0 nA | 0.33 nA | 45.4 nA | 3.5 nA | 4.5 nA | wake |
| model | at most 3 mV | 0.145 mV (2) | 0.136 | 0.210 | 0.136 | 0.210 | model |
| model_wake_2p (own), model against transistors | at most 1 us | 3.57 (3) | 4.49 | 2.99 | 3.66 | 3.15 | model |
| model_wake_10p (own), model against transistors | at most 1 us | 4.62 (3) | 4.72 | 4.35 | 6.12 | 3.54 | model |
| model_step (own), 60 mV supply step, model against transistors | at most 0.3% | 0.029 (3) | 0.038 | 0.036 | 0.049 | 0.033 | model |
| dc_starts (own) | three starts within 1 mV | 8e-8 mV | 4e-7 mV | 4e-7 mV | 1.4e-5 mV | 6e-7 mV | dc |
| en_toggle (own) | started | yes | yes | yes | yes | yes | toggle |
| ready_wake (own) | VREF within 1% at READY | 0.29% | 0.21% | 0.36% | 0.18% | 0.15% | wake |
| ready_wake_mismatch (own), 30 samples | VREF within 1% at READY | | | | 0.14 to 0.22% (1) | | wake |
| wake_mismatch_fast_cold (own), 30 samples | every sample started | | | | | 30 of 30 (1) | wake |
| ready_ramp (own), worse of the two ramps | VREF within 1% at READY | 0.20% | 0.15% | 0.24% | 0.14% | 0.10% | ramp |
| ready_powerdown (own) | READY at most 0.1 V | 0.02 uV | 0.003 uV | 0.8 uV | 0.02 uV | 0.07 uV | wake |
| handoffs (own) | exactly one | 1 | 1 | 1 | 1 | 1 | wake |
| handoff_ratio (own) | 1.35 to 2.0 | 1.62 | 1.82 | 1.45 | 1.74 | 1.46 | wake |
| brownout_regulating (own) | at most 1.1 V | 1.016 V | 1.052 V | 0.977 V | 0.990 V | 1.032 V | brownout |
| ready_brownout (own) | at most 1% | 0.19% | 0.14% | 0.34% | 0.29% | 0.15% | brownout |

(1) From the mismatch samples of `signoff run signoff/plumbvref.toml` in a fresh clone (2026-12-25),
which also gave the sigma above.

(2) From the model bench of `make records` (2026-12-25), which fits the Verilog-A model to the macro at each
corner and compares the two over -20 to 85 C.

(3) From `signoff sim signoff/plumbvref.toml model --corner typ,slow_hot,fast,slow,fast_cold --samples 0 -j 2`
(2026-12-25), on the present ready block. The model's READY decides on VREF against its unloaded
internal value, as a ready block with a replica of the output leg would, so both wake-up rows miss
until the macro's READY does the same (design notes, model supply transfer and READY).

The dc and loop figures at fast come from `signoff sim signoff/plumbvref.toml dc loop --samples 0`
(2026-12-25), after the operating point at fast was repaired (design notes, operating point and sweeps).

The drawn core measures 74.3 by 233.3 um, an area (`plumbvref_core.area_um2`) of 17,325 um² against the
plan's 0.025 mm², and passes both kit DRC decks and LVS in `signoff run signoff/plumbvref_core.toml`
(2026-12-25). Its own row, `vref_corners` on the core's configuration, reads the same as the dc bench
above.

![Drawn core](doc/layout.png)

The datasheet, `doc/datasheet.rst`, gives these figures with their sources, and also the noise, the
supply rejection, the DC load, the 300-sample sigma, the Verilog-A model's fit, the supply-ramp and
supply-dip records and the yield estimate on the model, the plots and the macro's estimated area.

Three planted faults, each a patch under tests/faults/ that signoff applies to a copy, show that the
checks catch a designer's slip: the Miller capacitor a hundredth of its size fails `wake`, MO drawn at the
length of an MA unit (schematic and drawing alike, so LVS still matches) drives VREF to about 1.04 V and
fails `vref`, and Q1 wired into the Q0 group in the drawing fails LVS of the core.

Rows still missed, and parts not built yet, are listed in `signoff/pending`, which CI prints. The
design notes in `doc/design_notes.rst` give the cause of each design failure met so far, and
`doc/design_review.rst` maps the review findings to the runs that cover them.

## Set-up

The main job runs dc, tempco, line, loop and wake at the typical corner, with the drawn core extracted:

    make typ

The tests, which CI runs through `.ci/run`:

    make test

Both need the project's sign-off command `signoff` on the PATH, ngspice 45, OpenVAF, KLayout with the
kit's PCells, and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`). The tests use Debian's
python3-pytest, and the plots python3-matplotlib. Only a `SIGNOFF PASS` verdict of `signoff run
signoff/plumbvref.toml` signs the macro off. `.ci/run` in a fresh clone (2026-12-25) ended in `SIGNOFF PASS`
for both configurations. One item of the specification stays open in `signoff/pending`, which gates no
check: a script of our own for two of the kit's rules, which signoff's DRC already checks with the kit's
decks.

Every target that simulates first draws the core into `build/gds/plumbvref_core.gds`. The other targets:

| Target | What it does |
|---|---|
| `make wake CORNER=slow_hot VDD=1.1 TEMP=85` | one wake-up from power-down at one corner of the locked limits |
| `make model CORNER=slow` | fits the Verilog-A model at one corner, compiles it with OpenVAF and compares it with the transistors |
| `make layout` | `signoff run signoff/plumbvref_core.toml`: DRC, LVS, extraction and the core's row with the macro around it |
| `make picture` | redraws `doc/layout.png` |
| `make sigma` | 300 mismatch samples of the dc bench at typ, and the sigma with its 95% interval (about 45 minutes) |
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
| doc/ | datasheet, design review table, design notes, the plots with the script that draws them, and the layout picture |
| tests/ | pytest tests of the Makefile, the benches' measurements, the model's scripts and the plots, with inputs in tests/cases/ and planted faults in tests/faults/ |
