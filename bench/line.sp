plumbvref supply sweep
.include netlist/plumbvref.sp

* SUPPLY STAIRCASE
* The macro wakes at the corner's supply. VDD then falls to 1.1 V for 100 us and climbs in eleven steps of
* 20 mV to 1.32 V, each held for 100 us. The amplifier's bias follows the supply through a low-pass of
* 20 to 35 us, and a hold of 20 us read the line regulation at slow_hot 1.7 mV/V high.
* One source feeds the macro and its EN driver, so that EN follows the supply.
vsupply VDD 0 pwl(0 {vdd} 30u {vdd} 31u 1.1 130u 1.1 131u 1.12 230u 1.12 231u 1.14 330u 1.14
+ 331u 1.16 430u 1.16 431u 1.18 530u 1.18 531u 1.20 630u 1.20 631u 1.22 730u 1.22 731u 1.24
+ 830u 1.24 831u 1.26 930u 1.26 931u 1.28 1030u 1.28 1031u 1.30 1130u 1.30 1131u 1.32 1230u 1.32)
vground VSS 0 0
ven ENN 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
xdrive EN ENN VDD VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYBUF READY VDD VSS sg13g2_buf_1

.control
* A DC sweep of VDD is not used, because its continuation settles on different solutions of this loop
* depending on the step and on the solver options. A plateau whose last 2 us still move by more than 20 uV
* from the 2 us before has not settled, and makes the figure 999.
save v(vref)
* Steps of 50 ns at most: a whole sign-off at 50 ns ran this bench at every corner without a stop, at less CPU time than the
* earlier, finer cap (design notes, the sign-off's cost).
tran 50n 1230u
set vmax = 0
set vmin = 10
set unsettled = 0
foreach tend 130u 230u 330u 430u 530u 630u 730u 830u 930u 1030u 1130u 1230u
  let plateau = (time ge ($tend - 2u)) * (time le $tend)
  let level = mean(v(vref) * plateau) / mean(plateau)
  let before = (time ge ($tend - 4u)) * (time lt ($tend - 2u))
  let drift = abs(level - mean(v(vref) * before) / mean(before))
  if drift > 20u
    set unsettled = 1
  end
  let top = $vmax
  let bottom = $vmin
  if level > top
    set vmax = "$&level"
  end
  if level < bottom
    set vmin = "$&level"
  end
end
let vmax = $vmax
let vmin = $vmin
let line = 1000 * (vmax - vmin) / 0.22
if $unsettled > 0
  let line = 999
end
echo "line_mv_per_v = $&line"
.endc
.end
