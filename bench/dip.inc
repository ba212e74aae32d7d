* figures of a supply dip from a settled macro
* Expects from the deck the transient plot with v(vdd), v(vref) and v(ready), and the variable start (the
* time at which the supply begins to fall, with VREF settled for 4 us before it, s). Excursions are
* against VREF's mean over the 2 us before start, in percent, each printed as a positive number. The supply
* counts as back from the last time it is below 99% of its value before start. The run's last microsecond
* gives VREF's error at the end, and recovered is 1 when that error is within 1% and READY is high there.
.control
linearize v(vdd) v(vref) v(ready)
let n = length(time)
let dt = time[1] - time[0]
let before = (time ge ($start - 2u)) * (time lt $start)
let vbefore = mean(v(vref) * before) / mean(before + 1e-30)
let after = time ge $start
let rdy = v(ready) gt (v(vdd) / 2)

* Every figure starts failing and takes its value only when the macro was settled with READY high
* before the dip, so a missing signal leaves 999 and a READY that never fell reads 0.
let fall = 999
let rise = 999
let lowtime = 999
let fell = 0
let errready = 999
let errend = 999
let recovered = 0
let errreturn = 999
let tend = time[n-1]
let lastus = time ge (tend - 1u)
let vddbefore = mean(v(vdd) * before) / mean(before + 1e-30)
let sagged = after * (v(vdd) lt (0.99 * vddbefore))
let returned = after * (time gt vecmax(sagged * time))
let readybefore = mean(rdy * before) / mean(before + 1e-30)
if (vbefore gt 0.3) and (readybefore gt 0.99)
  let fall = 100 * vecmax(after * (vbefore - v(vref))) / vbefore
  let rise = 100 * vecmax(after * (v(vref) - vbefore)) / vbefore
  let lowtime = 1e6 * dt * mean(after * (1 - rdy)) * n
  let fell = vecmax(after * (1 - rdy))
  if rdy[n-1] gt 0.5
    let errready = 100 * vecmax(after * rdy * abs(v(vref) - vbefore)) / vbefore
    if vecmax(returned) gt 0.5
      let errreturn = 100 * vecmax(returned * rdy * abs(v(vref) - vbefore)) / vbefore
    end
  end
  let errend = 100 * abs(mean(v(vref) * lastus) / mean(lastus) - vbefore) / vbefore
  if (errend le 1) and (vecmin(rdy + (1 - lastus)) gt 0.5)
    let recovered = 1
  end
end
echo "vref_fall_pct = $&fall"
echo "vref_rise_pct = $&rise"
echo "ready_low_us = $&lowtime"
echo "ready_fell = $&fell"
echo "ready_err_max_pct = $&errready"
echo "ready_err_return_pct = $&errreturn"
echo "vref_err_end_pct = $&errend"
echo "recovered = $&recovered"
.endc
