plumbvref operating point from three starts
.include netlist/plumbvref.sp

* SUPPLIES
* Each source has a DC value for the operating point pass and a ramp for the transient pass, which starts
* from zero (uic) because an operating point solved with PG forced failed at slow.
vmacro VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vground VSS 0 0

* THREE STARTS
* The first macro wakes from power-down when EN rises at 4 us. The second and third have EN high from the
* start, with PG held at VSS (every mirror fully on, where a sink that followed PG would latch) and at VDD
* (the core's zero-current state) until 3 us, then run free. Each operating point is solved from where its
* own start settled, so a second operating point would show up as a disagreement. Under mismatch the three
* macros are three different samples, so their spread means something only in the nominal run.
vwake WAKE 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.002u 0)
xdrive1 EN1 WAKE VDD VSS sg13g2_inv_1
xdut1 VDD VSS EN1 VREF1 READY1 plumbvref
cload1 VREF1 VSS 2p
xload1 READYBUF1 READY1 VDD VSS sg13g2_buf_1

xdrive2 EN2 VSS VDD VSS sg13g2_inv_1
xdut2 VDD VSS EN2 VREF2 READY2 plumbvref
cload2 VREF2 VSS 2p
xload2 READYBUF2 READY2 VDD VSS sg13g2_buf_1

xdrive3 EN3 VSS VDD VSS sg13g2_inv_1
xdut3 VDD VSS EN3 VREF3 READY3 plumbvref
cload3 VREF3 VSS 2p
xload3 READYBUF3 READY3 VDD VSS sg13g2_buf_1

* PG HOLDS
* Test switches on the top-cell net PG of the second and third macro. They are open in the operating point
* pass (HOLD at 0), where their 1e15 ohm carries far less current than any leakage of the macro.
vhold HOLD 0 dc 0 pwl(0 1 3u 1 3.01u 0)
shold2 xdut2.pg VSS HOLD 0 pghold
shold3 xdut3.pg VDD HOLD 0 pghold
.model pghold sw vt=0.5 vh=0.1 ron=100 roff=1e15

* The transient runs on KLU, which is about twice as fast on three macros with extracted cores. The
* operating point pass goes back to Sparse, because KLU refuses nodesets on some nodes of the handback.
.options klu

.control
* Gmin and source stepping from scratch fail on this loop, and its transient fallback stops at slow_hot.
* So the deck runs twice. The transient pass settles the three starts and writes every node as a nodeset
* into handback.sp, which includes this deck again (signoff runs it as run.sp) and is sourced. The operating
* point pass then solves by Newton from those nodesets, and by gmin stepping where Newton stalls. Every node
* but the core's QB is handed back (see HANDBACK). optran with a step of 0 turns the transient fallback off
* in both passes, so a failed solve stops the run with an error. The transient starts from zero, with no
* operating point of its own, and uses 10 ns steps because 50 and 100 ns steps stopped with 'timestep too
* small' on the npn's thermal node at slow_hot and fast_cold.
if $?handback

  * OPERATING POINT PASS
  * A solution more than 0.1 mV from where its transient ended is another solution or an unsettled start,
  * and leaves the failing values in place. vref belongs to the first macro and needs only its own
  * solution, because under mismatch the forced starts are other samples, and one of them (PG at VSS,
  * sample 33 at typ) still moved by 0.19 mV at 300 us while the wake-up had settled to 1 uV.
  reset
  optran 1 1 0 0 1u 0
  op
  if $sim_status = 0
    let drift1 = abs(v(vref1) - $vrefend1)
    let drift2 = abs(v(vref2) - $vrefend2)
    let drift3 = abs(v(vref3) - $vrefend3)
    echo "handback drift: $&drift1 $&drift2 $&drift3 V"
    if drift1 lt 100u
      set vref = "$&v(vref1)"
    end
    if (drift1 lt 100u) and (drift2 lt 100u) and (drift3 lt 100u)
      let low = abs(v(vref1) - v(vref2))
      let high = abs(v(vref1) - v(vref3))
      let apart = abs(v(vref2) - v(vref3))
      let worst = (low + high + abs(low - high)) / 2
      let spread = 500 * (worst + apart + abs(worst - apart))
      set vrefpglow = "$&v(vref2)"
      set vrefpghigh = "$&v(vref3)"
      set spread = "$&spread"
    end
  end

else

  * TRANSIENT PASS
  set handback
  set vref = 0
  set vrefpglow = 0
  set vrefpghigh = 0
  set spread = 999
  optran 1 1 1 0 1u 0
  save v(vref1) v(vref2) v(vref3)
  tran 10n 150u uic
  if $sim_status = 0
    let last = length(time) - 1
    let vrefend1 = v(vref1)[last]
    let vrefend2 = v(vref2)[last]
    let vrefend3 = v(vref3)[last]
    set vrefend1 = "$&vrefend1"
    set vrefend2 = "$&vrefend2"
    set vrefend3 = "$&vrefend3"
    echo "transient ends: $&vrefend1 $&vrefend2 $&vrefend3 V"
  end

  * NO START
  * A start still near zero current has found the core's other operating point, where the npn's
  * self-heating gives ngspice a NaN. Its spread is then taken from the transient, and vref stays failing.
  let started = 0
  if $sim_status = 0
    let started = (vrefend1 gt 0.3) * (vrefend2 gt 0.3) * (vrefend3 gt 0.3)
    if started lt 1
      echo "a start did not start"
      let low = abs(vrefend1 - vrefend2)
      let high = abs(vrefend1 - vrefend3)
      let apart = abs(vrefend2 - vrefend3)
      let worst = (low + high + abs(low - high)) / 2
      let spread = 500 * (worst + apart + abs(worst - apart))
      set vrefpglow = "$&vrefend2"
      set vrefpghigh = "$&vrefend3"
      set spread = "$&spread"
    end
  end
  if started gt 0

    * HANDBACK
    * Every node but QB becomes a nodeset of a second deck, which is sourced.
.include bench/handback.inc
  end
  echo "vref = $vref"
  echo "vref_pg_low = $vrefpglow"
  echo "vref_pg_high = $vrefpghigh"
  echo "start_spread_mv = $spread"

end
.endc
.end
