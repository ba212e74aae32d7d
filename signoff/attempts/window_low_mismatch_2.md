# window_low_mismatch, attempt 2

Change: the enable path and the settling check merged, the window comparators' output edges slowed for
the numerical stops (commit dda46ee).

Run: `signoff sim signoff/plumbvref.toml window --samples 12 -j 6`, 2026-12-26.

Result: lower edge 0.33 to 1.04% (slow_hot sample 2 at 1.04%, missed); upper edge 0.13 to 1.09% at
slow_hot (samples 2 and 3 out). Sigma at slow_hot 0.29% (upper) and 0.22% (lower): the pairs ran in triode
there.
