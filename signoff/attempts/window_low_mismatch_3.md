# window_low_mismatch, attempt 3

Change: the comparators' loads widened to W/L 1/2 so that the pairs stay saturated at slow_hot, with the
output stages rebalanced (commit 047c194).

Run: `signoff sim signoff/plumbvref.toml window --samples 12 -j 5`, 2026-12-26.

Result: upper edge 0.27 to 0.88% (met), no fall of READY in any hold (met), lower edge 0.46 to 0.98%, with
typ sample 11 at 0.967% and slow_hot sample 11 at 0.979% (missed). Sigma 0.12 to 0.15%. The rest is set by
MO against the replica's copies, 0.142% from MO alone, and MO belongs to the drawn core.
