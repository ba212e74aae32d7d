* plumbvref power-down
.subckt plumbvref_pd VDD VSS EN ENI ENB PG VA VB VREF

* ENABLE LATCH
* ENB falls only when EN is high and WAITED says the last power-down has run its minimum time, and ENI then
* holds it low until EN falls. A short EN low pulse is thereby stretched, so every power-down ends in the
* same reset state as a long one. EN low raises ENB at once.
xenb_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.25u        ; EN low turns the macro off at once
xenb_hold_p ENB ENI ENBHOLD VDD sg13_lv_pmos w=1u l=0.25u   ; with the pMOS below keeps ENB high while the off time runs
xenb_wait_p ENBHOLD WAITED VDD VDD sg13_lv_pmos w=1u l=0.25u  ; equal to the pMOS above, its series partner
xenb_n ENB EN ENBLOW VSS sg13_hv_nmos w=1u l=0.5u      ; thick oxide, as a thin one leaked about 8 nA at fast 85 C with ENBLOW at VSS
xenb_hold_n ENBLOW ENI VSS VSS sg13_lv_nmos w=1u l=0.25u    ; latch, ENI keeps the macro on once started
xenb_wait_n ENBLOW WAITED VSS VSS sg13_lv_nmos w=1u l=0.25u ; start, once the off time has run
xeni_p ENI ENB VDD VDD sg13_lv_pmos w=1u l=0.25u       ; pMOS twice the nMOS width for a mid-rail threshold
xeni_n ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.25u     ; half the pMOS width

* MINIMUM OFF TIME
* WAITED is emptied while the macro is on and charges from a weak pMOS in power-down. The capacitor goes to
* VDD, so WAITED rises with the supply at power-up and a supply ramp is not delayed by the off time.
xwait_charge WAITED ENI VDD VDD sg13_hv_pmos w=0.3u l=10u   ; about 2 us to the latch's threshold at typical, thick oxide against gate leakage into ENI
xwait_cap WAITED VDD cap_cmim w=19u l=19u                    ; about 0.55 pF, at least 1 us of off time at fast and fast_cold
xwait_reset WAITED ENI VSS VSS sg13_hv_nmos w=0.5u l=0.5u    ; thick oxide, leaks little from WAITED at VDD in power-down

* PARK
* PG at VDD cuts MA, MB, MO and every copy, which puts the core in its zero-current state.
xpg_park PG ENI VDD VDD sg13_lv_pmos w=2u l=0.25u   ; wide and short, PG and its Miller capacitor reach VDD quickly

* VA, VB and VREF would otherwise hold their charge for microseconds after a short pulse, and the start-up
* would then inject into a core that is still up. The parks empty them within the minimum off time.
xva_park VA ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u     ; small drain on VA and VB, thick oxide as every park on ENB
xvb_park VB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u     ; as on VA
xvref_park VREF ENB VSS VSS sg13_hv_nmos w=1u l=0.5u   ; empties 2 pF within about 0.1 us
.ends plumbvref_pd
