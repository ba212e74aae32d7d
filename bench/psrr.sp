plumbvref supply rejection from VDD to VREF
.include netlist/plumbvref.sp

* SUPPLIES
* Each source has a DC value for the operating point pass and a ramp for the transient pass, which starts
* from zero (uic) and needs no operating point of its own. The AC value on the supply is the ripple.
* The EN driver and the READY buffer share the supply, as they would on a chip.
vmacro VDD 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vground VSS 0 0

* WAKE
* EN rises at 4 us for the transient that settles the macro, and is high in the operating point pass.
vwake WAKE 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.002u 0)
xdrive EN WAKE VDD VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDD VSS sg13g2_buf_1

* The transient runs on KLU. The operating point pass goes back to Sparse, because KLU refuses nodesets on
* some nodes of the handback.
.options klu

.control
* The operating point comes from the macro's own wake-up, as in the dc bench: the transient pass writes
* every node as a nodeset into handback.sp, which includes this deck again (signoff runs it as run.sp),
* and the operating point pass solves from there with Newton and gmin stepping only. The transient
* fallback is off (optran step 0), so a failed solve stops the run with an error.
* The rejection is printed in positive dB, and -999 dB where no figure was found, so that a failed run
* never reads as a good rejection.
if $?handback

  * OPERATING POINT PASS
  reset
  optran 1 1 0 0 1u 0
  op
  if $sim_status = 0
    let drift = abs(v(vref) - $vrefend)
    echo "handback drift: $&drift V"
    let started = v(vref) gt 0.3
    if (drift lt 100u) and (started gt 0)
      set solved = 1
    end
  end

  * SUPPLY REJECTION
  if $solved gt 0
    ac dec 20 1 100meg
    if $sim_status = 0
      let rejection = -db(v(vref))

      * REJECTION AT THREE FREQUENCIES
      * Each frequency is a point of the grid above. A point found more than 0.1% away leaves -999.
      let hertz = real(frequency)
      foreach target 100 10k 1meg
        let point = floor(mean(hertz lt 0.999 * $target) * length(hertz) + 0.5)
        set picked = -999
        if point lt length(hertz)
          if abs(hertz[point] / $target - 1) lt 1e-3
            let value = rejection[point]
            set picked = "$&value"
          end
        end
        set rejection$target = "$picked"
      end
      set psrr100 = "$rejection100"
      set psrr10k = "$rejection10k"
      set psrr1meg = "$rejection1meg"

      * LOWEST REJECTION
.include bench/rejection.inc

      set wr_singlescale
      set wr_vecnames
      wrdata psrr.data rejection
    end
  end

else

  * TRANSIENT PASS
  set handback
  set solved = 0
  set psrr100 = -999
  set psrr10k = -999
  set psrr1meg = -999
  set psrrmin = -999
  optran 1 1 1 0 1u 0
  save v(vref)
  * 80 us: at 50 us the held bias still moved VREF by up to 91 uV in the loop bench (fast, 10 pF), close to what the
  * handback accepts.
  * Steps of 50 ns at most: a whole sign-off at 50 ns ran this bench at every corner without a stop, at less CPU time than the
  * earlier, finer cap (design notes, the sign-off's cost).
  tran 50n 80u uic
  if $sim_status = 0
    let last = length(time) - 1
    let vrefend = v(vref)[last]
    set vrefend = "$&vrefend"

    * HANDBACK
    * Every node but QB becomes a nodeset of a second deck, which is sourced.
.include bench/handback.inc
  end
  echo "psrr_100_db = $psrr100"
  echo "psrr_10k_db = $psrr10k"
  echo "psrr_1meg_db = $psrr1meg"
  echo "psrr_min_db = $psrrmin"

end
.endc
.end
