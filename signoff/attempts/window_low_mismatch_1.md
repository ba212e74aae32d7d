# window_low_mismatch, attempt 1

Change: both window taps set by resistor ratios on the replica (copies and bridge into REPHI, one window
resistor down to REPLO), comparator pairs of 8 by 16 um (four times the area), tails near 0.5 uA,
hysteresis, filter from an NT mirror.

Run: `signoff sim signoff/plumbvref.toml window --samples 12 -j 2`, 2026-12-26, on the ready block alone
(before the enable path was merged).

Result: every lower edge between 0.27 and 0.87% (met); the upper edge of slow_hot sample 1 at 0.171%
(window_high_mismatch missed). Sigma of the edges 0.13 to 0.20%.
