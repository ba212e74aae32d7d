# enabled_start, attempt 1

Change: the enable latch rebuilt so that WAITED is reset from an inverter of ENB (RESTART), which leaves no
DC solution with EN high other than the macro on.

Run: `signoff sim signoff/plumbvref.toml enabled --samples 0` at the five corners, 2026-12-26.

Result: the power-down block alone solves to ENB below 21 uV at every corner, but the whole macro's
operating point with EN high finds no solution by Newton, gmin stepping or source stepping at any corner.
The npn's thermal node receives NaN. No figure.
