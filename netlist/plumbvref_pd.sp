* plumbvref power-down
.subckt plumbvref_pd VDD VSS EN ENI ENB PG VA VB VREF

* ENABLE LATCH
* ENB rises as soon as EN falls and falls only when EN is high and WAITED has charged, so a short EN low pulse
* still gives a full power-down. ENI then holds ENB low until EN falls again.
xenb_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.25u            ; short, ENB rises within nanoseconds of EN
xenb_hold_p ENB ENI ENBHOLD VDD sg13_lv_pmos w=4u l=0.25u   ; the wide pMOS pair against a weak WAITED nMOS sets the off time's threshold
xenb_wait_p ENBHOLD WAITED VDD VDD sg13_lv_pmos w=4u l=0.25u ; equal to the pMOS above, its series partner
xenb_n ENB EN ENBLOW VSS sg13_hv_nmos w=1u l=0.5u        ; thick oxide, a thin one leaked about 8 nA at fast 85 C
xenb_hold_n ENBLOW ENI VSS VSS sg13_lv_nmos w=1u l=0.25u    ; ENI keeps the macro on once started
xenb_wait_n ENBLOW WAITED VSS VSS sg13_lv_nmos w=0.3u l=1u  ; weak, so ENB falls with WAITED near 0.6 VDD, and lower at ss where the RC is longer
xeni_p ENI ENB VDD VDD sg13_lv_pmos w=1u l=0.25u            ; twice the nMOS width for a mid-rail threshold
xeni_n ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.25u          ; half the pMOS width

* MINIMUM OFF TIME
* WAITED charges through rppd into the MIM capacitor while the macro is off, and is held at VSS while it is
* on. The capacitor goes to VDD, so WAITED rises with the supply at power-up. RESTART resets WAITED only
* once ENB is well below ENI's threshold, so WAITED is high at any ENB above that level. The pull-up of ENB
* needs both ENI and WAITED low, which no DC solution with EN high gives, and the latch has a single one.
xrestart_p RESTART ENB VDD VDD sg13_lv_pmos w=0.3u l=4u    ; weak against the nMOS, trips near a third of VDD
xrestart_n RESTART ENB VSS VSS sg13_lv_nmos w=0.5u l=0.25u  ; small gate, ENB drives it in power-down where gate leakage counts
xwait_switch WAITTOP RESTART VDD VDD sg13_lv_pmos w=1u l=0.25u   ; a few kOhm, small beside the resistor
xwait1 WAITTOP WAIT1 VSS rppd w=0.5u l=194u b=0             ; ten core units, about 1 MOhm
xwait2 WAIT1 WAIT2 VSS rppd w=0.5u l=194u b=0
xwait3 WAIT2 WAIT3 VSS rppd w=0.5u l=194u b=0
xwait4 WAIT3 WAIT4 VSS rppd w=0.5u l=194u b=0
xwait5 WAIT4 WAIT5 VSS rppd w=0.5u l=194u b=0
xwait6 WAIT5 WAIT6 VSS rppd w=0.5u l=194u b=0
xwait7 WAIT6 WAIT7 VSS rppd w=0.5u l=194u b=0
xwait8 WAIT7 WAIT8 VSS rppd w=0.5u l=194u b=0
xwait9 WAIT8 WAIT9 VSS rppd w=0.5u l=194u b=0
xwait10 WAIT9 WAITED VSS rppd w=0.5u l=194u b=0
xwait_cap WAITED VDD cap_cmim w=24.3u l=24.3u              ; about 0.89 pF, centres the off time between slow_hot and fast_cold
xwait_reset WAITED RESTART VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; thick oxide, leaks little from WAITED at VDD in power-down

* PARK
* PG at VDD cuts MA, MB, MO and every copy, which puts the core in its zero-current state.
xpg_park PG ENI VDD VDD sg13_lv_pmos w=2u l=0.25u   ; wide and short, PG and its Miller capacitor reach VDD quickly

* VA, VB and VREF would otherwise hold their charge for microseconds after a short pulse, and the start-up
* would then inject into a core that is still up. The parks empty them within the minimum off time.
xva_park VA ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u     ; small drain on VA and VB, thick oxide as every park on ENB
xvb_park VB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u     ; as on VA
xvref_park VREF ENB VSS VSS sg13_hv_nmos w=1u l=0.5u   ; empties 2 pF within about 0.1 us
.ends plumbvref_pd
