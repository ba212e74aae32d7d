plumbvref output shift under a DC load on VREF
.include netlist/plumbvref.sp

* SUPPLIES
* Each source has a DC value for the operating point pass and a ramp for the transient pass, which starts
* from zero (uic) and needs no operating point of its own.
vmacro VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vground VSS 0 0

* TWO COPIES
* Both wake when EN rises at 4 us. The second carries a 10 nA sink on VREF, which the transient turns on
* at 20 us so that both copies start alike. One operating point solves both, because a second operating
* point after alter did not converge in the loop bench at slow. Under mismatch the two copies are two
* samples, so the figures mean something only in the nominal run.
vwake WAKE 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.002u 0)
xdrive1 EN1 WAKE VDD VSS sg13g2_inv_1
xdut1 VDD VSS EN1 VREF1 READY1 plumbvref
cload1 VREF1 VSS 2p
xload1 READYBUF1 READY1 VDD VSS sg13g2_buf_1

xdrive2 EN2 WAKE VDD VSS sg13g2_inv_1
xdut2 VDD VSS EN2 VREF2 READY2 plumbvref
cload2 VREF2 VSS 2p
xload2 READYBUF2 READY2 VDD VSS sg13g2_buf_1
isink VREF2 VSS dc 10n pwl(0 0 20u 0 20.1u 10n)

* The transient runs on KLU, which is about twice as fast with extracted cores. The operating point pass
* goes back to Sparse, because KLU refuses nodesets on some nodes of the handback.
.options klu

.control
* The operating point comes from the macros' own wake-up, as in the dc bench: the transient pass writes
* every node as a nodeset into handback.sp, which includes this deck again (signoff runs it as run.sp),
* and the operating point pass solves from there with Newton and gmin stepping only. The transient
* fallback is off (optran step 0), so a failed solve stops the run with an error.
if $?handback

  * OPERATING POINT PASS
  reset
  optran 1 1 0 0 1u 0
  op
  if $sim_status = 0
    let drift1 = abs(v(vref1) - $vrefend1)
    let drift2 = abs(v(vref2) - $vrefend2)
    echo "handback drift: $&drift1 $&drift2 V"
    let started = (v(vref1) gt 0.3) * (v(vref2) gt 0.3)
    if (drift1 lt 100u) and (drift2 lt 100u) and (started gt 0)

      * SHIFT PER NANOAMPERE
      let shift = v(vref1) - v(vref2)
      let pernanoamp = 1e3 * shift / 10
      let resistance = shift / 10n / 1e3
      set pernanoamp = "$&pernanoamp"
      set rout = "$&resistance"
    end
  end

else

  * TRANSIENT PASS
  set handback
  set pernanoamp = 999
  set rout = 999
  optran 1 1 1 0 1u 0
  save v(vref1) v(vref2)
  * 80 us, as the loop and psrr benches: at 50 us the held bias still moved VREF by up to 91 uV in the loop
  * bench (fast, 10 pF), close to what the handback accepts.
  tran 50n 80u uic
  if $sim_status = 0
    let last = length(time) - 1
    let vrefend1 = v(vref1)[last]
    let vrefend2 = v(vref2)[last]
    set vrefend1 = "$&vrefend1"
    set vrefend2 = "$&vrefend2"

    * HANDBACK
    * Every node but QB becomes a nodeset of a second deck, which is sourced.
.include bench/handback.inc
  end
  echo "load_mv_per_na = $pernanoamp"
  echo "rout_kohm = $rout"

end
.endc
.end
