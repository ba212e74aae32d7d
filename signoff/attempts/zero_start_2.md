# zero_start, attempt 2

Change: CORELOW, a NOR of SENSE and ENB in the start-up, switches a current from NT onto the amplifier's
load diode D1, so that the load mirror lifts X and turns the second stage off. Tried undelayed with
75, 150 and 300 nA, then with CORELOW charged by a reference copy into 0.1 to 0.15 pF, so that it
rises only a few microseconds after SENSE falls, at 300 and 600 nA.

Run: `signoff sim signoff/plumbvref.toml dropout zerostart wake --samples 0` at the five corners,
2026-12-27.

Result: without the delay the zero-state start took 34 to 56 us (75 nA, slow and slow_hot did not start
within 60 us), 24 to 52 us (150 nA) and 17 to 29 us (300 nA), and VREF's error when READY rose after a
wake-up from power-down at fast went to 0.80 to 0.92% from 0.71%. With the delay the wake-up from power-down
was unchanged at every corner. The start took 20 to 41 us at 300 nA and 14 to 27 us at 600 nA, where
VREF's error when READY rose in the zero-state start reached 0.94% at slow, against 0.42% at 300 nA.
The delayed 300 nA bleed was kept for attempt 3.
