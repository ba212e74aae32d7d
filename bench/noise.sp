plumbvref output noise at VREF
.include netlist/plumbvref.sp

* SUPPLIES
* Each source has a DC value for the operating point pass and a ramp for the transient pass, which starts
* from zero (uic) and needs no operating point of its own. The supply is the noise analysis's input source,
* which must carry an AC value although only the output noise is read.
vmacro VDD 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vground VSS 0 0

* WAKE
* EN rises at 4 us for the transient that settles the macro, and is high in the operating point pass.
vwake WAKE 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.002u 0)
xdrive EN WAKE VDD VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDD VSS sg13g2_buf_1

* The transient runs on KLU. The operating point and noise pass goes back to Sparse, because KLU refuses
* nodesets on some nodes of the handback and gives wrong noise.
.options klu

.control
* The operating point comes from the macro's own wake-up, as in the dc bench: the transient pass writes
* every node as a nodeset into handback.sp, which includes this deck again (signoff runs it as run.sp),
* and the operating point pass solves from there with Newton and gmin stepping only. The transient
* fallback is off (optran step 0), so a failed solve stops the run with an error.
* The noise is integrated from 10 Hz to 10 MHz. The output pole, about 500 kOhm with 2 pF, sits near 160 kHz,
* and a single pole there leaves about 1% of its noise power above 10 MHz.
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

  * NOISE
  if $solved gt 0
    noise v(vref) vmacro dec 20 10 10meg
    if $sim_status = 0
      let total = 1e6 * onoise_total
      set rms = "$&total"

      * DENSITY AT THREE FREQUENCIES
      * Each frequency is a point of the grid above. A point found more than 0.1% away leaves 999.
      setplot previous
      let density = 1e9 * onoise_spectrum
      let hertz = real(frequency)
      foreach target 10 1k 100k
        let point = floor(mean(hertz lt 0.999 * $target) * length(hertz) + 0.5)
        set picked = 999
        if point lt length(hertz)
          if abs(hertz[point] / $target - 1) lt 1e-3
            let value = density[point]
            set picked = "$&value"
          end
        end
        set density$target = "$picked"
      end
      set noise10 = "$density10"
      set noise1k = "$density1k"
      set noise100k = "$density100k"

      set wr_singlescale
      set wr_vecnames
      wrdata noise.data density
    end
  end

else

  * TRANSIENT PASS
  set handback
  set solved = 0
  set noise10 = 999
  set noise1k = 999
  set noise100k = 999
  set rms = 999
  optran 1 1 1 0 1u 0
  save v(vref)
  * 80 us, as the loop and psrr benches: at 50 us the held bias still moved VREF by up to 91 uV in the loop
  * bench (fast, 10 pF), close to what the handback accepts.
  tran 50n 80u uic
  if $sim_status = 0
    let last = length(time) - 1
    let vrefend = v(vref)[last]
    set vrefend = "$&vrefend"

    * HANDBACK
    * Every node but QB becomes a nodeset of a second deck, which is sourced.
.include bench/handback.inc
  end
  echo "noise_10_nv = $noise10"
  echo "noise_1k_nv = $noise1k"
  echo "noise_100k_nv = $noise100k"
  echo "noise_rms_uv = $rms"

end
.endc
.end
