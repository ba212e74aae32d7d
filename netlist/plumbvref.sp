* plumbvref top cell
.subckt plumbvref VDD VSS EN VREF READY

* BLOCKS
xpd VDD VSS EN ENI ENB PG plumbvref_pd
xcore VDD VSS PG VA VB VREF plumbvref_core
xamp VDD VSS VB VA PG NT ENI ENB plumbvref_amp
xstartup VDD VSS PG NT KICK ENI ENB plumbvref_startup
xready VDD VSS PG VA VB NT KICK ENI ENB READY plumbvref_ready

* WIRE LOADS
* Estimates for a core of about 150 um by 150 um with the other blocks beside it,
* at roughly 0.1 fF per um of Metal2 over field.
xcwpg PG VSS cparasitic c=40f       ; amplifier output to the mirror, every copy
xcwva VA VSS cparasitic c=25f       ; amplifier and ready window inputs from leg A
xcwvb VB VSS cparasitic c=25f       ; amplifier and ready window inputs from leg B
xcwvref VREF VSS cparasitic c=20f   ; bridge to the macro edge
xcwnt NT VSS cparasitic c=30f       ; threshold leg to three blocks
xcwkick KICK VSS cparasitic c=10f   ; start-up to the ready flag
xcweni ENI VSS cparasitic c=30f     ; enable to every block
xcwenb ENB VSS cparasitic c=30f
.ends plumbvref
