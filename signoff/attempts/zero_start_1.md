# zero_start, attempt 1

Change: a pMOS from VDD on the amplifier's X, gated by the start-up's SENSE node, so that the second stage
is held off while the copy of MB is below the threshold. Two sizes: 0.3 by 30 um straight from VDD, and a
0.5 by 0.5 um switch under a 0.5 by 16 um copy of the start-up reference (about 20 nA).

Run: `signoff sim signoff/plumbvref.toml dropout zerostart wake --samples 0` at the five corners,
2026-12-27.

Result: with the 0.3 by 30 um pMOS the zero-state start took 15.8 to 34.1 us (started at fast and
fast_cold only), and the wake-up from power-down changed: the injector pulled PG down faster, the core
current overshot by 8% after the hand-off, and VREF's error when READY rose went from 0.71 to 0.98% at fast.
With the 20 nA pull-up no corner started within 60 us, because X charges its Miller capacitor at that
current, and SENSE, which sits about 0.1 V below VDD once the core runs, left the switch leaking enough to
move VREF by 0.43% at fast. Neither was kept.
