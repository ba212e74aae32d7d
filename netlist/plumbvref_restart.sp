* plumbvref restart
.subckt plumbvref_restart VDD VSS SENSE PB HEADOK NT ENB D1 X DETOK

* CORE CURRENT LOW
* CORELOW rises once the start-up's copy of MB has stayed below its threshold for a few microseconds, and
* falls as soon as the copy passes it. A wake-up from power-down hands off well within that delay, so only
* a core that stays at low current with EN high gets the restart. CORELOW is low in power-down.
xcorelow_source CORELOWTOP PB VDD VDD sg13_lv_pmos w=0.5u l=8u    ; a quarter of the reference mirror, about 45 nA, sets the delay
xcorelow_p CORELOW SENSE CORELOWTOP VDD sg13_lv_pmos w=0.5u l=0.5u
xcorelow_n CORELOW SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.5u        ; thick oxide, as every gate on SENSE or ENB
xcorelow_park CORELOW ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xcorelow_cap CORELOW VSS cap_cmim w=8u l=8u                       ; about 0.1 pF, the start switch 1.0 to 4.1 us after SENSE falls against a hand-off within 1.5 us

* SECOND STAGE OFF
* With VA and VB near VSS the amplifier's input pair carries nothing and X rests near D1, where the second
* stage held PG up against the injector and the core stayed off with EN high. While CORELOW is high, a
* current from NT pulls D1 down, the load mirror lifts X, and the second stage lets go of PG. Both paths
* also need HEADOK. Below the regulating supply the core is starved rather than stopped, the supply hold
* keeps the injector on, and on a 1 ms ramp at slow the start current toggled with the starved core current
* until ngspice stopped.
xstart_switch D1 CORELOW STARTM VSS sg13_hv_nmos w=0.5u l=0.5u   ; thick oxide, off whenever the core current is up
xstart_head STARTM HEADOK STARTS VSS sg13_hv_nmos w=0.5u l=0.5u   ; thick oxide, HEADOK is parked at VSS in power-down
xstart_source STARTS NT VSS VSS sg13_lv_nmos w=2u l=4u          ; one NT unit, about 0.3 uA, so PG can fall about 0.1 V/us against the Miller capacitor
xlift_head VDD HEADOK LIFT VSS sg13_lv_nmos w=0.5u l=0.5u      ; minimum width, its drain junction at VDD leaks at fast 85 C
xlift LIFT CORELOW X VSS sg13_lv_nmos w=0.5u l=0.5u              ; follower, takes X from VSS to within a threshold of CORELOW at once

* BIAS PRESET
* CORELOW also fires the amplifier's bias preset, by pulling its detector's node low as power-down does. A
* supply dropout with EN held high left BIAS about 28 mV below NT at fast, just inside the detector's
* threshold, and the loop then recovered on the hold's slow pole with READY high and VREF 1.4% off.
xpreset_fire DETOK CORELOW VSS VSS sg13_hv_nmos w=0.5u l=0.5u     ; thick oxide, DETOK sits at VSS in power-down
.ends plumbvref_restart
