* plumbvref ready flag
.subckt plumbvref_ready VDD VSS PG VA VB NT KICK HEADOK ENI ENB READY

* WINDOW
* A pair on VA and VB with the VB side 30% wider. WOUT falls once VA - VB is below n Vt ln(1.3),
* about 10 mV, or roughly 7% of the final core current. The devices run at the amplifier pair's
* current density, so WTAIL sits where the amplifier's tail does. They are small because every
* femtofarad on VB slows the loop.
xwindow_a WA VA WTAIL VSS sg13_lv_nmos w=2u l=8u               ; 16 um2, 1.4 mV of Vth sigma
xwindow_b WOUT VB WTAIL VSS sg13_lv_nmos w=2.6u l=8u           ; 30% wider
xwindow_tail WTAIL NT VSS VSS sg13_lv_nmos w=1u l=8u           ; equal to the amplifier's tail, about 60 nA
xwindow_load_a WA WA VDD VDD sg13_lv_pmos w=1u l=16u           ; equal to the amplifier's load
xwindow_load_b WOUT WA VDD VDD sg13_lv_pmos w=1u l=16u
xwindow_park WOUT ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u       ; out of window in power-down

* WOUT cannot fall below WTAIL, so a pMOS stage against an NT sink makes a logic level of it.
xwindow_out WIN WOUT VDD VDD sg13_lv_pmos w=1u l=4u
xwindow_out_sink WIN NT VSS VSS sg13_lv_nmos w=2u l=4u         ; one NT unit
xwindow_out_park WIN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; thick oxide, no gate leakage from ENB in power-down

* HEADROOM
* The amplifier loses its gain when the load's drain comes within about 0.1 V of the tail, which sets
* the lowest supply at which the loop regulates. A load-sized pMOS from VDD with its gate on WTAIL
* outruns the sink only while VDD - WTAIL leaves that margin above the load's Vsg.
xhead_switch HEADTOP ENB VDD VDD sg13_lv_pmos w=1u l=0.5u      ; cuts the branch in power-down, when WTAIL floats low
xhead_sense HEADOK WTAIL HEADTOP VDD sg13_lv_pmos w=2u l=16u        ; two loads, trips about 30 mV of VDD above the loop's limit at slow
xhead_sink HEADOK NT VSS VSS sg13_lv_nmos w=2u l=4u             ; one NT unit, about 0.3 uA
xhead_park HEADOK ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u       ; thick oxide, as every park on ENB

* REGULATION
* RAW is high while the core current is past the hand-off, VA - VB is inside the window and the
* amplifier has headroom. HEADLOW is not a kit inverter: a copy of the start-up's supply-hold pMOS
* against a small NT sink raises it as soon as the hold begins to lift KICK on a falling supply, where a
* mid-rail inverter switched only after the injector had started to pull on PG.
xwindow_inv WINLOW WIN VDD VSS sg13g2_inv_1
xhead_inv_p HEADLOW HEADOK VDD VDD sg13_lv_pmos w=4u l=0.5u   ; the supply hold's pMOS, so it turns on with the hold
xhead_inv_n HEADLOW NT VSS VSS sg13_lv_nmos w=0.5u l=4u       ; quarter NT unit, about 75 nA, so it trips at the hold's turn-on
xraw_gate RAW WINLOW KICK HEADLOW VDD VSS sg13g2_nor3_1
xraw_inv RAWB RAW VDD VSS sg13g2_inv_1

* DELAY
* A quarter-unit copy charges the MIM capacitor while RAW is high. The capacitor is emptied whenever
* RAW falls or EN is low, so READY always waits a full delay after the loop comes into the window.
xcharge_copy CHARGE PG VDD VDD sg13_lv_pmos w=1u l=12u          ; about 0.12 uA, unit length so it tracks the core
xcharge_switch DELAY RAWB CHARGE VDD sg13_lv_pmos w=0.5u l=0.5u
xdelay_cap DELAY VSS cap_cmim w=32u l=32u                        ; 1.5 pF, READY about 6 us after RAW at typical
xdelay_reset DELAY RAWB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xdelay_park DELAY ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u      ; discharges in power-down, thick oxide
xdelayb_p DELAYB DELAY VDD VDD sg13_lv_pmos w=0.5u l=2u       ; small gate: on in power-down, 2 by 2 um drew 7 nA at fast 85 C
xdelayb_n DELAYB DELAY VSS VSS sg13_lv_nmos w=0.5u l=8u       ; four times weaker with the pMOS, threshold stays near VDD/2

* OUTPUT
* READY comes from a NOR of ENB and DELAYB, so the gate itself holds it low in power-down
* and no clamp fights a driver. DELAYB is already high when EN rises, so READY cannot glitch.
xready_gate READY ENB DELAYB VDD VSS sg13g2_nor2_1
.ends plumbvref_ready
