* minimum off time after an EN low pulse
* Expects from the deck the transient plot with v(vdd), v(en) and the vector eni (the macro's ENI), and the
* variable readyfrom from pulse.inc (EN's last fall, s, 0 without one). Runs before settle.inc, which
* linearizes into a plot of its own. The off time runs from EN's last fall to ENI's first rise through
* VDD/2 after it, interpolated, and ENI must have been low in between.
.control
let off_time = 999
let off_from = $readyfrom
let off_count = length(time)
let off_half = vecmax(v(vdd)) / 2
let off_before = eni[0,off_count-2]
let off_after = eni[1,off_count-1]
let off_start = time[0,off_count-2]
let off_stop = time[1,off_count-1]
let off_rises = (off_before lt off_half) * (off_after ge off_half) * (off_start ge off_from)
let off_crossing = off_start + (off_half - off_before) * (off_stop - off_start) / (off_after - off_before + 1e-30)
let off_first = vecmin(off_rises * off_crossing + (1 - off_rises) * 1e3)
let off_low = vecmax((eni lt off_half) * (time ge off_from))
if (off_from gt 0) and (off_low gt 0.5) and (off_first lt 1e3)
  let off_time = (off_first - off_from) * 1e6
end
echo "off_time_us = $&off_time"
.endc
