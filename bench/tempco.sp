plumbvref temperature sweep
.include netlist/plumbvref.sp

* SUPPLIES AND MACRO
* Each run starts from zero with the supply ramped in 1 us (uic), because the power-down operating point
* failed with 'timestep too small' at some temperatures of slow and slow_hot.
vmacro VDD 0 pwl(0 0 1u {vdd})
vground VSS 0 0
ven ENN 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.502u 0)
xdrive EN ENN VDD VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDD VSS sg13g2_buf_1

.control
* Each temperature is its own wake-up from power-down, and VREF is read over the last 2 us of 40 us. A DC
* sweep of temperature is not used, because its continuation settles on different solutions of this loop
* depending on the step and on the solver options. A reading that still moves by more than 20 uV from the
* 2 us before it has not settled, and makes the figure 999.
save v(vref)
set vmax = 0
set vmin = 10
set vmid = 0
set unsettled = 0

* The final VREF of each temperature goes to tempco.data for the datasheet's plot (make plots).
echo "temp vref" > tempco.data
foreach t -20 -10 0 10 20 27 35 45 55 65 75 85
  option temp = $t
  * Steps of 50 ns at most: a whole sign-off at 50 ns ran this bench at every corner without a stop, at less CPU time than the
  * earlier, finer cap (design notes, the sign-off's cost).
  tran 50n 40u uic
  let last = time ge 38u
  let final = mean(v(vref) * last) / mean(last)
  let before = (time ge 36u) * (time lt 38u)
  let drift = abs(final - mean(v(vref) * before) / mean(before))
  if drift > 20u
    set unsettled = 1
  end
  let top = $vmax
  let bottom = $vmin
  if final > top
    set vmax = "$&final"
  end
  if final < bottom
    set vmin = "$&final"
  end
  if $t = 27
    set vmid = "$&final"
  end
  echo "$t $&final" >> tempco.data
  destroy
end

* BOX METHOD ABOUT VREF AT 27 C
let vmax = $vmax
let vmin = $vmin
let vmid = $vmid
let tc = 1e6 * (vmax - vmin) / (vmid * 105)
if $unsettled > 0
  let tc = 999
end
echo "vref_27 = $&vmid"
echo "vref_max = $&vmax"
echo "vref_min = $&vmin"
echo "tc_ppm = $&tc"
.endc
.end
