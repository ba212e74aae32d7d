* plumbvref error amplifier
.subckt plumbvref_amp VDD VSS INP INN PG NT BIAS ENI ENB D1 X DETOK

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
xsink_switch PG ENI SINK VSS sg13_hv_nmos w=2u l=0.5u    ; thick oxide, the thin switch leaked 12.9 nA from PG at fast 85 C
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
* Through the hold alone BIAS would take tens of microseconds to reach NT. While BIAS is more than about
* 25 mV below NT, DETECT is high, SHOT is pulled up and the bypass ties BIAS to PRESET, a leg of four NT units
* that runs only while SHOT is high. SHOT then falls through an NT-biased drain, so the bypass stays on for
* about 2 us after the detector has released and BIAS ends close to PRESET. The preset depends on BIAS
* alone, so a slow enable edge or a supply ramp with EN tied high gets it as well. Between presets the
* middle of the bypass follows NT, so the idle leg at VSS draws nothing from BIAS.
* The detector mirrors a BIAS copy against a sink on NT, so the device on BIAS stays saturated. A sink on
* BIAS against an NT copy sat in triode with its drain following NT's supply ripple, and coupled it into BIAS.
xdetect_bias DETBIASS BIAS VSS VSS sg13_lv_nmos w=2u l=16u     ; about 80 nA settled, 32 um2 for 0.7 mV of Vth sigma
xdetect_bias_switch DETBIAS ENI DETBIASS VSS sg13_hv_nmos w=0.5u l=0.5u  ; thick oxide, a thin drain at VDD leaked about 2 nA at fast 85 C
xdetect_mirror DETBIAS DETBIAS VDD VDD sg13_lv_pmos w=2u l=8u  ; 16 um2 each side of the mirror
xdetect_bias_park DETBIAS ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u  ; holds the mirror off in power-down, where it floated and the operating point failed at fast_cold
xdetect_copy DETOK DETBIAS VDD VDD sg13_lv_pmos w=2u l=8u
xdetect_ref DETECTS NT VSS VSS sg13_lv_nmos w=1u l=16u      ; half the BIAS device's W/L, so DETOK rises about 25 mV below NT and a supply step does not fire it
xdetect_ref_switch DETOK ENI DETECTS VSS sg13_hv_nmos w=0.5u l=0.5u  ; as on the BIAS side
xdetect_park DETOK ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u    ; DETOK starts low, so the preset begins at the enable edge
xdetect_ok_p DETECT DETOK VDD VDD sg13_lv_pmos w=0.5u l=0.5u  ; minimum logic, keeps DETECT's edge sharp
xdetect_ok_n DETECT DETOK VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; thick oxide, DETECT sits at VDD in power-down
xdetect_inv_p DETECTB DETECT VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xdetect_inv_n DETECTB DETECT VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; thick oxide, DETECT sits at VDD in power-down
xshot_set SHOT DETECTB SHOTTOP VDD sg13_lv_pmos w=0.5u l=0.5u  ; lifts SHOT within tens of nanoseconds
xshot_enable SHOTTOP ENB VDD VDD sg13_lv_pmos w=0.5u l=0.5u   ; open in power-down, where DETECTB is low and the park holds SHOT
xshot_drain SHOT NT VSS VSS sg13_lv_nmos w=0.5u l=16u        ; about 20 nA, the bypass opens some 2 us after DETECT falls
xshot_park SHOT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u       ; thick oxide, as every park on ENB
xshot_cap SHOT VSS cap_cmim w=7u l=7u                     ; about 75 fF, sets how long the bypass holds after release
xshot_inv_p SHOTB SHOT VDD VDD sg13_lv_pmos w=0.3u l=4u      ; weak, so SHOTB rises only once SHOT is well down
xshot_inv_n SHOTB SHOT VSS VSS sg13_hv_nmos w=0.5u l=0.5u    ; thick oxide, a thin one leaked 8 nA at fast 85 C in power-down
xshot_on_p SHOTON SHOTB VDD VDD sg13_lv_pmos w=0.5u l=0.5u   ; small, the bypass gates are its only load
xshot_on_n SHOTON SHOTB VSS VSS sg13_hv_nmos w=0.5u l=0.5u    ; the bypass takes its gate here, the complement of SHOTB, so it is never on while BYPASS follows NT
xshot_off_p SHOTOFF SHOTON VDD VDD sg13_lv_pmos w=0.5u l=0.5u  ; as the stage before
xshot_off_n SHOTOFF SHOTON VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; one stage after the bypass gate, so the leg stops only once the bypass is open
xpreset_switch1 PRESETTOP SHOTOFF VDD VDD sg13_lv_pmos w=0.5u l=2u   ; one threshold-leg switch a diode unit
xpreset_switch2 PRESETTOP SHOTOFF VDD VDD sg13_lv_pmos w=0.5u l=2u
xpreset_switch3 PRESETTOP SHOTOFF VDD VDD sg13_lv_pmos w=0.5u l=2u
xpreset_switch4 PRESETTOP SHOTOFF VDD VDD sg13_lv_pmos w=0.5u l=2u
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
xbypass_leg PRESET SHOTON BYPASS VSS sg13_lv_nmos w=1u l=0.5u   ; thin oxide, a thick one left BIAS 11 mV short of PRESET at slow
xbypass_bias BYPASS SHOTON BIAS VSS sg13_lv_nmos w=1u l=0.5u   ; charges BIAS in well under a microsecond
xbypass_follow BYPASS SHOTB NT VSS sg13_lv_nmos w=0.5u l=0.5u  ; idle, BYPASS sits at NT, so the device on BIAS sees no voltage and leaks nothing

* COMPENSATION
xrz1 X ZC1 VSS rppd w=0.5u l=194u b=0                   ; two units, 200 kOhm, above 1/gm of the second stage
xrz2 ZC1 ZC VSS rppd w=0.5u l=194u b=0
xcc ZC PG cap_cmim w=44u l=44u                          ; about 3 pF
.ends plumbvref_amp
