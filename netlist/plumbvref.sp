* plumbvref top cell
.subckt plumbvref VDD VSS EN VREF READY

* BLOCKS
xpd VDD VSS EN ENI ENB PG VA VB VREF plumbvref_pd
xcore VDD VSS PG VA VB VREF plumbvref_core
xamp VDD VSS VB VA PG NT BIAS ENI ENB D1 X DETOK plumbvref_amp
xstartup VDD VSS PG NT KICK HEADOK ENI ENB SENSE PB plumbvref_startup
xready VDD VSS PG VA VB VREF NT BIAS KICK HEADOK ENI ENB READY plumbvref_ready

* WIRE LOADS
* Wires between the blocks only, at roughly 0.1 fF per um of Metal2 over field, with the blocks beside a
* core of about 70 um by 250 um. The core's own wiring comes from its extraction.
xcwpg PG VSS cparasitic c=20f       ; amplifier output to the core edge and every copy
xcwva VA VSS cparasitic c=12f       ; core edge to the amplifier and the ready window
xcwvb VB VSS cparasitic c=12f
xcwvref VREF VSS cparasitic c=10f   ; core edge to the macro pin
xcwnt NT VSS cparasitic c=30f       ; threshold leg to three blocks
xcwbias BIAS VSS cparasitic c=10f   ; amplifier to the ready flag
xcwkick KICK VSS cparasitic c=10f   ; start-up to the ready flag
xcwheadok HEADOK VSS cparasitic c=10f    ; ready flag to the start-up
xcweni ENI VSS cparasitic c=30f     ; enable to every block
xcwenb ENB VSS cparasitic c=30f

* RESTART
* The restart block comes after every other instance. ngspice draws each device's mismatch in the order the
* netlist expands, so the sign-off's mismatch samples keep the parts they had before the block was added.
xrestart VDD VSS SENSE PB HEADOK NT ENB D1 X DETOK plumbvref_restart
xcwsense SENSE VSS cparasitic c=10f   ; start-up to the restart block
xcwpb PB VSS cparasitic c=10f
xcwd1 D1 VSS cparasitic c=5f          ; amplifier to the restart block, beside it
xcwx X VSS cparasitic c=5f
xcwdetok DETOK VSS cparasitic c=5f
.ends plumbvref
