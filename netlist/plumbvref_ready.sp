* plumbvref ready flag
.subckt plumbvref_ready VDD VSS PG VA VB VREF NT BIAS KICK HEADOK ENI ENB READY

* REPLICA
* The output leg again at twice the current and half the resistance: two MO-sized copies into R1 and the
* bridge built from units half as long. Both bridge arms go to VA, which Q1 holds stiff, so VB carries
* nothing of the replica. The replica follows the core current within a few hundred nanoseconds, while
* VREF moves on its own pole of about 460 kOhm times the load.
*
* Copies and bridge both feed REPHI, and the window resistor sits between REPHI and the top of the R1
* copy. REPHI and REPLO then lie above and below the replica's VREF by resistor ratios alone, 0.48 and
* 0.52 of the window resistor over R1, whatever the core current does over temperature. Its end pieces
* give the two return taps, REPHIRET and REPLORET, about 0.08% of VREF inside the edges.
xrep_copy1 REPHI PG VDD VDD sg13_lv_pmos w=4u l=12u           ; equal to MO, since a longer copy of its W/L put the replica 1.1% low
xrep_copy2 REPHI PG VDD VDD sg13_lv_pmos w=4u l=12u
xrep_window_high REPHI REPHIRET VSS rppd w=0.5u l=0.8u b=0   ; 0.55 kOhm, about 0.08% of hysteresis
xrep_window REPHIRET REPLORET VSS rppd w=0.5u l=14.85u b=0  ; 8.8 kOhm in all, READY falls about 0.6 to 0.7% either side
xrep_window_low REPLORET REPLO VSS rppd w=0.5u l=0.8u b=0
xrep_r1_1 REPLO REP1_1 VSS rppd w=0.5u l=96.86u b=0            ; R1 in 13 units. 96.86 um holds half a core unit, contacts included
xrep_r1_2 REP1_1 REP1_2 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_3 REP1_2 REP1_3 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_4 REP1_3 REP1_4 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_5 REP1_4 REP1_5 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_6 REP1_5 REP1_6 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_7 REP1_6 REP1_7 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_8 REP1_7 REP1_8 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_9 REP1_8 REP1_9 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_10 REP1_9 REP1_10 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_11 REP1_10 REP1_11 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_12 REP1_11 REP1_12 VSS rppd w=0.5u l=96.86u b=0
xrep_r1_13 REP1_12 VSS VSS rppd w=0.5u l=96.86u b=0
xrep_bridge1 VA REPB_1 VSS rppd w=0.5u l=96.86u b=0            ; R2 in parallel with R3 at half scale, 12 units
xrep_bridge2 REPB_1 REPB_2 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge3 REPB_2 REPB_3 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge4 REPB_3 REPB_4 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge5 REPB_4 REPB_5 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge6 REPB_5 REPB_6 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge7 REPB_6 REPB_7 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge8 REPB_7 REPB_8 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge9 REPB_8 REPB_9 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge10 REPB_9 REPB_10 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge11 REPB_10 REPB_11 VSS rppd w=0.5u l=96.86u b=0
xrep_bridge12 REPB_11 REPHI VSS rppd w=0.5u l=96.86u b=0

* VREF WINDOW
* VREF goes to the diode side of each pair, so the node that swings carries no gate on VREF. A comparator's
* output is high while its tap lies above VREF: HIOK below REPHI, LOBAD below REPLO.
* The loads are wide for their length to keep the pairs saturated. With loads of W/L 1/8 the drains sat
* 0.1 V above the tails at slow_hot, and the pairs' gate charge carried the supply into VREF, which cost
* about 10 dB of supply rejection near 1 MHz.
xhigh_vref HIGHA VREF HIGHTAIL VSS sg13_lv_nmos w=8u l=16u       ; 128 um2, 0.34 mV of Vth sigma
xhigh_ref HIGHO HIGHREF HIGHTAIL VSS sg13_lv_nmos w=8u l=16u     ; equal to its partner
xhigh_tail HIGHTAIL NT TAILSRC VSS sg13_lv_nmos w=3u l=4u        ; 1.5 NT units, about 0.5 uA for speed
xhigh_load_a HIGHA HIGHA VDD VDD sg13_lv_pmos w=4u l=8u          ; 32 um2, their mismatch set most of the offset at 2 by 4 um, W/L of 1/2 for the pair's drain headroom
xhigh_load_b HIGHO HIGHA VDD VDD sg13_lv_pmos w=4u l=8u
xhigh_park HIGHO ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u          ; second stage off in power-down
xhigh_edge HIGHO VSS cap_cmim w=6u l=6u                           ; about 55 fF, slows the output edge that kicked the core npn into a timestep stop at fast
xhigh_out HIOK HIGHO VDD VDD sg13_lv_pmos w=0.6u l=2.4u          ; small gate, W/L matched to the sink so it switches near balance
xhigh_out_sink HIOK NT VSS VSS sg13_lv_nmos w=0.9u l=4u          ; about a quarter of the tail
xhigh_out_park HIOK ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u       ; thick oxide, as every park on ENB
xhigh_inv_p HIBAD HIOK VDD VDD sg13_lv_pmos w=0.5u l=0.5u        ; minimum logic
xhigh_inv_n HIBAD HIOK VSS VSS sg13_hv_nmos w=0.5u l=0.5u        ; thick oxide, off in power-down
xhigh_buf_p HIOKBUF HIBAD VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xhigh_buf_n HIOKBUF HIBAD VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* HYSTERESIS
* Each comparator's reference gate moves to the return tap once VREF has left the window, through
* transmission gates driven from logic levels. A current of about 2 nA switched into the pair's own
* nodes did the same job, but its switches kicked the output node through their gate overlap harder than
* the current held it, and with the output switch gated from the analog output the comparator cycled
* for as long as VREF sat at its edge.
xhigh_trip_n REPHI HIOKBUF HIGHREF VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum size, 0.5 by 0.5 um gates kicked HIGHREF past the hysteresis and the comparator chattered
xhigh_trip_p REPHI HIBAD HIGHREF VDD sg13_lv_pmos w=0.15u l=0.13u
xhigh_return_n REPHIRET HIBAD HIGHREF VSS sg13_lv_nmos w=0.15u l=0.13u
xhigh_return_p REPHIRET HIOKBUF HIGHREF VDD sg13_lv_pmos w=0.15u l=0.13u

xlow_vref LOWA VREF LOWTAIL VSS sg13_lv_nmos w=8u l=16u          ; as the high comparator, device for device
xlow_ref LOWO LOWREF LOWTAIL VSS sg13_lv_nmos w=8u l=16u
xlow_tail LOWTAIL NT TAILSRC VSS sg13_lv_nmos w=3u l=4u
xlow_load_a LOWA LOWA VDD VDD sg13_lv_pmos w=4u l=8u
xlow_load_b LOWO LOWA VDD VDD sg13_lv_pmos w=4u l=8u
xlow_park LOWO ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xlow_edge LOWO VSS cap_cmim w=6u l=6u
xlow_out LOBAD LOWO VDD VDD sg13_lv_pmos w=0.6u l=2.4u
xlow_out_sink LOBAD NT VSS VSS sg13_lv_nmos w=0.9u l=4u
xlow_out_park LOBAD ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xlow_inv_p LOOK LOBAD VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xlow_inv_n LOOK LOBAD VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xlow_buf_p LOBADBUF LOOK VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xlow_buf_n LOBADBUF LOOK VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xlow_trip_n REPLO LOOK LOWREF VSS sg13_lv_nmos w=0.15u l=0.13u
xlow_trip_p REPLO LOBADBUF LOWREF VDD sg13_lv_pmos w=0.15u l=0.13u
xlow_return_n REPLORET LOBADBUF LOWREF VSS sg13_lv_nmos w=0.15u l=0.13u
xlow_return_p REPLORET LOOK LOWREF VDD sg13_lv_pmos w=0.15u l=0.13u

xwindow_gate VREFBAD HIOKBUF LOOK WIN2 VDD VSS sg13g2_nand3_1

* The three tails above return through one thick-oxide switch. With NT at VSS each pair still leaked
* about 1.9 nA at fast 85 C from its parked output, and the switch stacks a second off device under them.
xtail_switch TAILSRC ENI VSS VSS sg13_hv_nmos w=4u l=0.5u       ; wide, so the three tails lose little of their Vgs

* VA - VB WINDOW
* The replica follows PG, so it cannot see a core current that is still wrong. This window does: a pair
* on VA and VB with the VB side 30% wider, whose output WOUT falls once VA - VB is below n Vt ln(1.3),
* about 10 mV, or roughly 7% of the final core current. The devices run at the amplifier pair's
* current density, so WTAIL sits where the amplifier's tail does. They are small because every
* femtofarad on VB slows the loop.
xwindow_a WA VA WTAIL VSS sg13_lv_nmos w=2u l=8u               ; 16 um2, 1.4 mV of Vth sigma
xwindow_b WOUT VB WTAIL VSS sg13_lv_nmos w=2.6u l=8u           ; 30% wider
xwindow_tail WTAIL NT VSS VSS sg13_lv_nmos w=1u l=8u           ; equal to the amplifier's tail, about 60 nA
xwindow_tail_park WTAIL ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; WTAIL floated in power-down, and from 1 V it held the hand-off back by up to 0.9 us at slow. Costs about 28 nA of ipd at fast through the four window devices
xwindow_load_a WA WA VDD VDD sg13_lv_pmos w=1u l=16u           ; equal to the amplifier's load
xwindow_load_b WOUT WA VDD VDD sg13_lv_pmos w=1u l=16u
xwindow_park WOUT ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u       ; out of window in power-down

* WOUT cannot fall below WTAIL, so a pMOS stage against an NT sink makes a logic level of it.
xwindow_out WIN WOUT VDD VDD sg13_lv_pmos w=1u l=4u
xwindow_out_sink WIN NT VSS VSS sg13_lv_nmos w=2u l=4u         ; one NT unit
xwindow_out_park WIN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; thick oxide, no gate leakage from ENB in power-down

* The same pair with its inputs exchanged closes the window from above. WIN2 falls once VB - VA
* passes about 10 mV, which a core current about 7% too high gives.
xwindow_c WC VB WTAIL2 VSS sg13_lv_nmos w=2u l=8u              ; as the lower side
xwindow_d WOUT2 VA WTAIL2 VSS sg13_lv_nmos w=2.6u l=8u
xwindow_tail2 WTAIL2 NT TAILSRC VSS sg13_lv_nmos w=0.5u l=4u
xwindow_tail2_park WTAIL2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xwindow_load_c WC WC VDD VDD sg13_lv_pmos w=1u l=16u
xwindow_load_d WOUT2 WC VDD VDD sg13_lv_pmos w=1u l=16u
xwindow_park2 WOUT2 ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xwindow_out2 WIN2 WOUT2 VDD VDD sg13_lv_pmos w=1u l=4u
xwindow_out_sink2 WIN2 NT VSS VSS sg13_lv_nmos w=1u l=2u     ; one NT unit's W/L
xwindow_out_park2 WIN2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* HEADROOM
* The amplifier loses its gain when the load's drain comes within about 0.1 V of the tail, which sets
* the lowest supply at which the loop regulates. A load-sized pMOS from VDD with its gate on WTAIL
* outruns the sink only while VDD - WTAIL leaves that margin above the load's Vsg.
xhead_switch HEADTOP ENB VDD VDD sg13_lv_pmos w=1u l=0.5u      ; cuts the branch in power-down, when WTAIL floats low
xhead_sense HEADOK WTAIL HEADTOP VDD sg13_lv_pmos w=2u l=16u        ; two loads, trips about 30 mV of VDD above the loop's limit at slow
xhead_sink HEADOK NT VSS VSS sg13_lv_nmos w=2u l=4u             ; one NT unit, about 0.3 uA
xhead_park HEADOK ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u       ; thick oxide, as every park on ENB

* SETTLING
* The amplifier's held bias against NT, both ways. SETTLELOW is high while BIAS is more than about 24 mV
* below NT and SETTLEHIGH while it is as far above. BIAS follows NT through a pole near 7 kHz, so a far BIAS
* means a preset that has not finished or a supply that has just moved, and either way the loop is not at its
* settled operating point. A window of 8 mV lay too close to the check's own offset and to the few
* millivolts that the preset leaves, and held READY back for tens of microseconds in some parts. Each nMOS
* on NT or BIAS reaches its drain through a thick-oxide switch, because a thin drain at VDD with its gate
* at VSS leaked about 2 nA at fast 85 C in power-down.
*
* Both comparisons mirror the BIAS copy against a sink on NT, so the device on BIAS stays saturated. A sink
* on BIAS that won against an NT copy sat in triode with its drain following NT's supply ripple, and its
* channel carried the ripple into BIAS (0.5 dB of rejection at the loop's crossover, slow_hot).
xsettle_bias_ref SETTLEBIASS BIAS VSS VSS sg13_lv_nmos w=1u l=16u       ; an eighth of the NT unit, about 40 nA, 16 um2 for 1 mV of Vth sigma
xsettle_bias_switch SETTLEBIAS ENI SETTLEBIASS VSS sg13_hv_nmos w=0.5u l=0.5u
xsettle_bias_mirror SETTLEBIAS SETTLEBIAS VDD VDD sg13_lv_pmos w=2u l=8u   ; 16 um2 each side of the mirror
xsettle_bias_park SETTLEBIAS ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u       ; holds the mirror off in power-down, as in the amplifier

xsettle_low_copy SETTLELOWB SETTLEBIAS VDD VDD sg13_lv_pmos w=2u l=8u       ; equal to the mirror
xsettle_low_sink SETTLELOWS NT VSS VSS sg13_lv_nmos w=1u l=32u          ; half the BIAS copy's W/L, about 24 mV at typ, several times the check's own offset
xsettle_low_switch SETTLELOWB ENI SETTLELOWS VSS sg13_hv_nmos w=0.5u l=0.5u
xsettle_low_park SETTLELOWB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u     ; unsettled in power-down, thick oxide as every park on ENB
xsettle_low_inv_p SETTLELOW SETTLELOWB VDD VDD sg13_lv_pmos w=0.5u l=0.5u   ; minimum logic
xsettle_low_inv_n SETTLELOW SETTLELOWB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   ; thick oxide, SETTLELOW sits at VDD in power-down

xsettle_high_copy SETTLEHIGH SETTLEBIAS VDD VDD sg13_lv_pmos w=2u l=8u
xsettle_high_sink SETTLEHIGHS NT VSS VSS sg13_lv_nmos w=2u l=16u        ; twice the BIAS copy's W/L, about 24 mV at typ
xsettle_high_switch SETTLEHIGH ENI SETTLEHIGHS VSS sg13_hv_nmos w=0.5u l=0.5u
xsettle_high_park SETTLEHIGH ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u

* REGULATION
* RAW is high while the core current is past the hand-off, VA - VB is inside its window from both sides,
* VREF is inside the replica's window and the amplifier has headroom. HEADLOW is not a kit inverter: a
* copy of the start-up's supply-hold pMOS against a small NT sink raises it as soon as the hold begins to
* lift KICK on a falling supply, where a mid-rail inverter switched only after the injector had started
* to pull on PG.
xwindow_inv WINLOW WIN VDD VSS sg13g2_inv_1
xhead_inv_p HEADLOW HEADOK VDD VDD sg13_lv_pmos w=4u l=0.5u   ; the supply hold's pMOS, so it turns on with the hold
xhead_inv_n HEADLOW NT VSS VSS sg13_lv_nmos w=0.5u l=4u       ; quarter NT unit, about 75 nA, so it trips at the hold's turn-on
xraw_gate FLAGSOK WINLOW KICK HEADLOW VREFBAD VDD VSS sg13g2_nor4_1
* RAW also needs BIAS settled. The last stage is built from thick-oxide nMOS, because a kit AND and NOR
* here added about 8 nA at fast 85 C in power-down.
xraw_flags_p FLAGSBAD FLAGSOK VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xraw_flags_n FLAGSBAD FLAGSOK VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xraw_p1 RAWTOP1 FLAGSBAD VDD VDD sg13_lv_pmos w=1u l=0.25u
xraw_p2 RAWTOP2 SETTLELOW RAWTOP1 VDD sg13_lv_pmos w=1u l=0.25u
xraw_p3 RAW SETTLEHIGH RAWTOP2 VDD sg13_lv_pmos w=1u l=0.25u
xraw_n1 RAW FLAGSBAD VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xraw_n2 RAW SETTLELOW VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xraw_n3 RAW SETTLEHIGH VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xraw_inv RAWB RAW VDD VSS sg13g2_inv_1

* FILTER
* RAW charges the MIM capacitor through rppd, and READY follows about 1 us later. The capacitor is emptied
* whenever RAW falls or EN is low, so READY needs VREF inside the window for that long, and a comparator
* that chatters at a window edge cannot raise it. READY falls with RAW at once. Resistor and capacitor set
* the delay, about 0.75 to 1.2 us over the corners, where an NT current took 4.8 us at slow.
xcharge_switch CHARGE RAWB VDD VDD sg13_lv_pmos w=0.5u l=0.5u     ; minimum switch, a few kOhm beside the resistor
xcharge1 CHARGE CHARGE1 VSS rppd w=0.5u l=194u b=0                 ; five core units, 500 kOhm
xcharge2 CHARGE1 CHARGE2 VSS rppd w=0.5u l=194u b=0
xcharge3 CHARGE2 CHARGE3 VSS rppd w=0.5u l=194u b=0
xcharge4 CHARGE3 CHARGE4 VSS rppd w=0.5u l=194u b=0
xcharge5 CHARGE4 DELAY VSS rppd w=0.5u l=194u b=0
xdelay_cap DELAY VSS cap_cmim w=36u l=36u                        ; about 2 pF, five units and this area give the least area for the RC
xdelay_reset DELAY RAWB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xdelay_park DELAY ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u      ; discharges in power-down, thick oxide
xdelayb_p DELAYB DELAY VDD VDD sg13_lv_pmos w=0.5u l=2u       ; small gate: on in power-down, 2 by 2 um drew 7 nA at fast 85 C
xdelayb_n DELAYB DELAY VSS VSS sg13_hv_nmos w=0.5u l=2u       ; thick oxide: off in power-down, where the thin one leaked 1.9 nA at fast 85 C

* OUTPUT
* READY comes from a NOR of ENB and DELAYB, so the gate itself holds it low in power-down
* and no clamp fights a driver. DELAYB is already high when EN rises, so READY cannot glitch.
xready_gate READY ENB DELAYB VDD VSS sg13g2_nor2_1
.ends plumbvref_ready
