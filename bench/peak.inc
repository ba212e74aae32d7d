* worst VREF error after an EN pulse
* Expects from the deck a plot with v(vref) and the variable readyfrom (EN's last fall, s, 0 without one).
* The final value is the mean of the last 2 us, as in settle.inc. READY is not looked at. The overshoot is the
* part of the error above the final value, which a power-down that discharges VREF leaves apart.
.control
let peak_error = 999
let peak_over = 999
let peak_final = 0
let peak_from = $readyfrom
let peak_count = length(time)
let peak_end = time[peak_count - 1]
let peak_last = time ge (peak_end - 2u)
let peak_final = mean(v(vref) * peak_last) / mean(peak_last)
if (peak_from gt 0) and (peak_final gt 0.1)
  let peak_error = 100 * vecmax((time ge peak_from) * abs(v(vref) - peak_final)) / peak_final
  let peak_over = 100 * vecmax((time ge peak_from) * (v(vref) - peak_final)) / peak_final
end
echo "vref_peak_err_pct = $&peak_error"
echo "vref_overshoot_pct = $&peak_over"
.endc
