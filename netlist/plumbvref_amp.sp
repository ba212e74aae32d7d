* plumbvref error amplifier
.subckt plumbvref_amp VDD VSS INP INN PG NT ENI ENB

* TAIL
* The tail and the second-stage sink are both mirrored from BIAS, a held copy of NT, so the ratio of the two
* stage currents, and with it the systematic offset, stays put over supply. BIAS is at VSS in power-down,
* which turns the tail off.
xtail TAIL BIAS VSS VSS sg13_lv_nmos w=1u l=8u          ; a quarter of the threshold diode, near 60 nA

* INPUT PAIR
* The core's gain from PG to VB is high, so the pair runs at a low current in weak inversion, which keeps the
* Miller capacitor near 3 pF for a crossover below the VB and VREF poles.
xinn1 D1 INN TAIL VSS sg13_lv_nmos w=3u l=25u           ; 150 um2 a side for 0.3 mV of Vth sigma
xinn2 D1 INN TAIL VSS sg13_lv_nmos w=3u l=25u
xinp1 X INP TAIL VSS sg13_lv_nmos w=3u l=25u
xinp2 X INP TAIL VSS sg13_lv_nmos w=3u l=25u

* LOAD
xload_d D1 D1 VDD VDD sg13_lv_pmos w=1u l=16u           ; W/L of 1/16 puts D1 where the second stage needs X
xload_o X D1 VDD VDD sg13_lv_pmos w=1u l=16u
xout_park X ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u      ; second stage off in power-down

* SECOND STAGE
* The sink is mirrored from BIAS and not from PG, so it does not pull harder as PG falls.
xcs PG X VDD VDD sg13_lv_pmos w=16u l=4u                ; 64 times the load W/L puts X next to D1, small gate so X follows PG at wake-up
xsink_switch PG ENI SINK VSS sg13_lv_nmos w=2u l=0.5u    ; cuts the sinks' leakage from PG in power-down
xsink1 SINK BIAS VSS VSS sg13_lv_nmos w=2u l=4u         ; four units of the threshold diode, about 1 uA
xsink2 SINK BIAS VSS VSS sg13_lv_nmos w=2u l=4u
xsink3 SINK BIAS VSS VSS sg13_lv_nmos w=2u l=4u
xsink4 SINK BIAS VSS VSS sg13_lv_nmos w=2u l=4u

* BIAS HOLD
* NT's current moves by about 100% per volt of supply, and mirrored straight into the sink it pulled PG away
* from VDD above the loop's crossover. BIAS follows NT through a low-pass near 7 kHz instead. The resistor's
* gate sits on VA, because a gate on ENI coupled VDD into BIAS through the channel.
xhold1 NT INN HOLD1 VSS sg13_lv_nmos w=0.15u l=40u      ; about 3 MOhm each at typical, short enough that gate leakage offsets BIAS by under 2 mV
xhold2 HOLD1 INN BIAS VSS sg13_lv_nmos w=0.15u l=40u
xhold_cap BIAS VSS cap_cmim w=45u l=45u                 ; about 3 pF, 26 dB of rejection at slow_hot needs the pole this low
xbias_park BIAS ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; tail and sinks off in power-down, thick oxide as every park on ENB

* WAKE PRESET
* Through the hold alone BIAS would take tens of microseconds to reach NT after the enable edge. The rising
* ENI lifts SHOT for about 3 us, and the bypass then ties BIAS to PRESET, a leg of four NT units, so the
* sinks are up before the hand-off. Charging BIAS from NT itself sagged NT and delayed the wake-up.
xpreset_switch1 PRESETTOP ENB VDD VDD sg13_lv_pmos w=0.5u l=2u   ; one threshold-leg switch a diode unit
xpreset_switch2 PRESETTOP ENB VDD VDD sg13_lv_pmos w=0.5u l=2u
xpreset_switch3 PRESETTOP ENB VDD VDD sg13_lv_pmos w=0.5u l=2u
xpreset_switch4 PRESETTOP ENB VDD VDD sg13_lv_pmos w=0.5u l=2u
xpreset1 PRESETTOP PR1 VSS rppd w=0.5u l=194u b=0     ; 8 units, a quarter of the threshold leg for four times its current
xpreset2 PR1 PR2 VSS rppd w=0.5u l=194u b=0
xpreset3 PR2 PR3 VSS rppd w=0.5u l=194u b=0
xpreset4 PR3 PR4 VSS rppd w=0.5u l=194u b=0
xpreset5 PR4 PR5 VSS rppd w=0.5u l=194u b=0
xpreset6 PR5 PR6 VSS rppd w=0.5u l=194u b=0
xpreset7 PR6 PR7 VSS rppd w=0.5u l=194u b=0
xpreset8 PR7 PRESET VSS rppd w=0.5u l=194u b=0
xpreset_diode1 PRESET PRESET VSS VSS sg13_lv_nmos w=2u l=4u   ; four NT units, so PRESET matches NT within microvolts
xpreset_diode2 PRESET PRESET VSS VSS sg13_lv_nmos w=2u l=4u
xpreset_diode3 PRESET PRESET VSS VSS sg13_lv_nmos w=2u l=4u
xpreset_diode4 PRESET PRESET VSS VSS sg13_lv_nmos w=2u l=4u
xpreset_park PRESET ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u      ; defines the leg in power-down, thick oxide as every park on ENB
xbypass PRESET SHOT BIAS VSS sg13_lv_nmos w=1u l=0.5u  ; charges BIAS in well under a microsecond
xshot_kick ENI SHOT cap_cmim w=10u l=10u                ; about 0.15 pF against some 20 fF on SHOT, so SHOT starts near VDD
xshot_drain SHOT NT VSS VSS sg13_lv_nmos w=0.5u l=16u   ; about 20 nA, the bypass opens some 3 us after the edge
xshot_park SHOT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; thick oxide, as every park on ENB

* COMPENSATION
xrz1 X ZC1 VSS rppd w=0.5u l=194u b=0                   ; two units, 200 kOhm, above 1/gm of the second stage
xrz2 ZC1 ZC VSS rppd w=0.5u l=194u b=0
xcc ZC PG cap_cmim w=44u l=44u                          ; about 3 pF
.ends plumbvref_amp
