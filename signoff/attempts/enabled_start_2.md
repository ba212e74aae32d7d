# enabled_start, attempt 2

Change: solver settings in scratch copies of the enabled bench at typ: `itl1=2000 gminsteps=200
srcsteps=200`; `rshunt=1e13`; `gmin=1e-10 itl1=1000`.

Run: ngspice on the deck that `signoff sim signoff/plumbvref.toml enabled --corner typ` wrote, 2026-12-26.

Result: each failed as before, with NaN at the npn's thermal node and the operating point not simulated.
