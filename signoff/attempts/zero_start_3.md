# zero_start, attempt 3

Change: attempt 2's delayed CORELOW with the 300 nA current on D1, moved into a restart block of its own
that the top cell instances after every other block. The delay is shorter (a 0.5 by 8 um reference copy
into 0.1 pF, 1.0 to 4.1 us after SENSE falls, against a hand-off 0.7 to 1.5 us after the enable edge in a
wake-up). An nMOS follower from VDD to X on CORELOW takes X from VSS within a threshold of CORELOW at once.
The current and the follower also need HEADOK, and CORELOW pulls the amplifier's preset detector low.

Run: `signoff sim signoff/plumbvref.toml dc zerostart --samples 50`, 2026-12-27, with the sign-off's
solver options and the zerostart bench's 20 ns step.

Result: the zero-state start takes 16.8 and 18.2 us at typ (PB at VSS and at VDD), 14.0 and 14.4 us at
fast and 12.3 and 13.2 us at fast_cold, and misses 20 us at slow (22.0 and 25.0 us) and slow_hot (22.0
and 23.4 us), with VREF's error when READY rises at most 0.52%. The wake-up from power-down is unchanged.
This is the macro as it stands.

Analysis: from the moment the injector hands off, the loop takes about 12 us at slow to settle and raise
READY, as it does in a wake-up from power-down. The PTAT reference needs about 2.4 us to leave its own
zero-current state when PB starts at VDD, the delay must stay longer than the wake-up's hand-off (1.5 us
at slow), and X and PG then move at the start current against the 3 pF Miller capacitor. A larger
current shortens the last part but raises VREF's error when READY rises (attempt 2), so 20 us from this
state is not reached at slow and slow_hot with this amplifier and READY.
