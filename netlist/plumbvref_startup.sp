* plumbvref start-up
.subckt plumbvref_startup VDD VSS PG NT KICK HEADOK ENI ENB SENSE PB

* THRESHOLD LEG
* NT comes from VDD and rppd alone, so it never follows PG. It biases the amplifier, the injector and
* the start of the PTAT reference below.
xleg_switch LEGTOP ENB VDD VDD sg13_lv_pmos w=0.5u l=2u        ; full Vsg when on, long l for low leakage at fast 85 C
xleg1 LEGTOP TAP1 VSS rppd w=0.5u l=194u b=0                     ; 100 kOhm unit, same unit as the core resistors
xleg2 TAP1 TAP2 VSS rppd w=0.5u l=194u b=0
xleg3 TAP2 TAP3 VSS rppd w=0.5u l=194u b=0
xleg4 TAP3 TAP4 VSS rppd w=0.5u l=194u b=0
xleg5 TAP4 TAP5 VSS rppd w=0.5u l=194u b=0
xleg6 TAP5 TAP6 VSS rppd w=0.5u l=194u b=0
xleg7 TAP6 TAP7 VSS rppd w=0.5u l=194u b=0
xleg8 TAP7 TAP8 VSS rppd w=0.5u l=194u b=0
xleg9 TAP8 TAP9 VSS rppd w=0.5u l=194u b=0
xleg10 TAP9 TAP10 VSS rppd w=0.5u l=194u b=0
xleg11 TAP10 TAP11 VSS rppd w=0.5u l=194u b=0
xleg12 TAP11 TAP12 VSS rppd w=0.5u l=194u b=0
xleg13 TAP12 TAP13 VSS rppd w=0.5u l=194u b=0
xleg14 TAP13 TAP14 VSS rppd w=0.5u l=194u b=0
xleg15 TAP14 TAP15 VSS rppd w=0.5u l=194u b=0
xleg16 TAP15 TAP16 VSS rppd w=0.5u l=194u b=0
xleg17 TAP16 TAP17 VSS rppd w=0.5u l=194u b=0
xleg18 TAP17 TAP18 VSS rppd w=0.5u l=194u b=0
xleg19 TAP18 TAP19 VSS rppd w=0.5u l=194u b=0
xleg20 TAP19 TAP20 VSS rppd w=0.5u l=194u b=0
xleg21 TAP20 TAP21 VSS rppd w=0.5u l=194u b=0
xleg22 TAP21 TAP22 VSS rppd w=0.5u l=194u b=0
xleg23 TAP22 TAP23 VSS rppd w=0.5u l=194u b=0
xleg24 TAP23 TAP24 VSS rppd w=0.5u l=194u b=0
xleg25 TAP24 TAP25 VSS rppd w=0.5u l=194u b=0
xleg26 TAP25 TAP26 VSS rppd w=0.5u l=194u b=0
xleg27 TAP26 TAP27 VSS rppd w=0.5u l=194u b=0
xleg28 TAP27 TAP28 VSS rppd w=0.5u l=194u b=0
xleg29 TAP28 TAP29 VSS rppd w=0.5u l=194u b=0
xleg30 TAP29 TAP30 VSS rppd w=0.5u l=194u b=0
xleg31 TAP30 TAP31 VSS rppd w=0.5u l=194u b=0
xleg32 TAP31 NT VSS rppd w=0.5u l=194u b=0
xdiode NT NT VSS VSS sg13_lv_nmos w=2u l=4u                     ; NT unit, about 0.3 uA at 0.24 V at typical
xnt_park NT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u              ; holds NT at VSS in power-down, thick oxide: no gate leakage from ENB

* PTAT REFERENCE
* A weak-inversion nMOS pair at 4:1 density with rppd in the wide side's source. Its current is
* n Vt ln(4) over the same rppd unit as R0, so it follows the core current over supply and temperature.
xref_mirror PB PB VDD VDD sg13_lv_pmos w=2u l=8u
xref_copy NP PB VDD VDD sg13_lv_pmos w=2u l=8u
xref_diode NP NP VSS VSS sg13_lv_nmos w=4u l=2u                 ; reference unit, weak inversion at 0.15 uA
xref_wide1 WIDE NP RS VSS sg13_lv_nmos w=4u l=2u                  ; four units against the diode's one
xref_wide2 WIDE NP RS VSS sg13_lv_nmos w=4u l=2u
xref_wide3 WIDE NP RS VSS sg13_lv_nmos w=4u l=2u
xref_wide4 WIDE NP RS VSS sg13_lv_nmos w=4u l=2u
xref_r1 RS RS1 VSS rppd w=0.5u l=194u b=0                       ; five units, 500 kOhm, puts the hand-off near 60%
xref_r2 RS1 RS2 VSS rppd w=0.5u l=194u b=0
xref_r3 RS2 RS3 VSS rppd w=0.5u l=194u b=0
xref_r4 RS3 RS4 VSS rppd w=0.5u l=194u b=0
xref_r5 RS4 VSS VSS rppd w=0.5u l=194u b=0
xref_switch PB ENI WIDE VSS sg13_lv_nmos w=0.5u l=4u            ; opens the wide side in power-down, where PB at VDD made it leak 67 nA at fast 85 C
xref_park PB ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xref_diode_park NP ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u       ; thick oxide, as every park on ENB

* The reference has a zero-current state of its own. NT holds a small start current on PB, and the
* falling ENB pulls PB down through the capacitor at the enable edge, so the reference is up before
* the core current reaches the hand-off. Without the kick, 30 nA into the gates took about 4 us.
xref_start PB NT VSS VSS sg13_lv_nmos w=0.5u l=16u              ; about 30 nA from NT
xref_kick ENB PB cap_cmim w=10u l=10u                           ; about 0.15 pF against 0.5 pF of gates on PB

* SENSE
* The copy of MB is compared with two reference units while the injector runs and with one after, so
* the hand-off comes near 60% of the final current and a release would need half of that. The
* detector trips SENSE near 0.25 V, close to the diode's drain, so the sinks copy the diode without
* the DIBL error of a high drain.
xsense_copy SENSE PG VDD VDD sg13_lv_pmos w=4u l=12u             ; equal to MB
xsense_sink SENSE NP VSS VSS sg13_lv_nmos w=4u l=2u              ; one reference unit, the release threshold
xsense_hold_switch SENSE KICK HOLD VSS sg13_lv_nmos w=1u l=0.5u
xsense_hold HOLD NP VSS VSS sg13_lv_nmos w=4u l=2u               ; second unit while KICK is high
xsense_park SENSE ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u        ; inject state in power-down, thick oxide
xkick_n KICK SENSE KICKLOW VSS sg13_lv_nmos w=1u l=2u            ; subthreshold at the reference current, trips near 0.25 V
* KICK is not parked. In power-down it leaks low, and the reference's pull-up lifts it within about
* 0.2 us of the enable edge. A park to VDD cost 11 nA at fast 85 C.
xkick_p KICK PB VDD VDD sg13_lv_pmos w=2u l=8u                   ; reference copy as the pull-up

* SUPPLY HOLD
* Below the supply at which the amplifier has headroom, KICK is held high, so the injector keeps the core
* running. Without the hold the injector handed off on a slow supply ramp, the starved amplifier pulled PG
* back up, and the two alternated every few microseconds between 0.56 and 0.77 V of supply.
xkick_gate KICKLOW HEADOK VSS VSS sg13_lv_nmos w=2u l=0.5u       ; the detector can pull KICK low only with headroom
xkick_hold_switch HOLDTOP ENB VDD VDD sg13_lv_pmos w=4u l=0.5u   ; open in power-down, where HEADOK is parked low
xkick_hold KICK HEADOK HOLDTOP VDD sg13_lv_pmos w=4u l=0.5u          ; W/L 16 times the detector nMOS

* INJECTOR
* Pulling PG down raises every mirror leg at once. The current is limited and set from NT, so
* it is zero in power-down and cannot fight the amplifier hard once it is handed off.
xinject_switch PG KICK INJECT1 VSS sg13_lv_nmos w=1u l=0.5u     ; on while the copy is below the threshold
xinject_enable INJECT1 ENI INJECT2 VSS sg13_lv_nmos w=1u l=0.5u ; second cut, keeps PG leakage low in power-down
xinject_source INJECT2 NT VSS VSS sg13_lv_nmos w=4u l=1u         ; W/L eight times the diode, about 2.5 uA
.ends plumbvref_startup
