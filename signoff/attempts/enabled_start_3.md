# enabled_start, attempt 3

Change: a copy of the enabled bench with ngspice's transient fallback left at its default, on the macro
after the window comparators' numerical fix (commit dda46ee).

Run: `signoff sim signoff/plumbvref.toml enabled --samples 0` on that copy, 2026-12-26.

Result: the fallback started the macro at typ, slow, fast and fast_cold (ENB at most 33 uV, VREF within 1%
and READY high 20 us into the transient) and stopped with 'timestep too small' in a core npn at slow_hot.
This is a transient start, not an operating point, so the row keeps its failing value.
