* figures of VREF and READY through supply steps
* Expects from the deck the transient plot with v(vdd), v(vref) and v(ready), and two lists of times in
* seconds: smallbounds for the 60 mV steps and widebounds for the steps across the whole range. Each
* list holds the start of every step and then the end of the last level. A level runs from its step to
* the next one, and its settled value is the mean of VREF over its last 2 us.
.control
let steperr = 999
let readyerr = 999
let latency = 999

* Linearize opens a plot of its own, so the failing values are set again in it.
linearize v(vdd) v(vref) v(ready)
let steperr = 999
let readyerr = 999
let latency = 999
let n = length(time)
let dt = time[1] - time[0]
let tend = time[n-1]
let high = v(ready) gt (v(vdd) / 2)

* 60 MV STEPS
let worst = 0
let settled = 1
let start = -1
foreach bound $smallbounds
  let stop = $bound
  if start ge 0
    let level = (time ge start) * (time lt stop)
    let last = (time ge (stop - 2u)) * (time lt stop)
    let reference = 0
    let reference = mean(v(vref) * last) / mean(last + 1e-30)
    if reference lt 0.3
      let settled = 0
    end
    let error = 999
    let error = 100 * vecmax(level * abs(v(vref) - reference)) / reference
    if error gt worst
      let worst = error
    end
  end
  let start = stop
end
if (settled gt 0) and (start gt 0)
  let steperr = worst
end

* STEPS ACROSS THE RANGE
* A sample is bad while READY is high and VREF is outside 1% of the settled value of its level.
let worst = 0
let settled = 1
let bad = 0 * time
let start = -1
foreach bound $widebounds
  let stop = $bound
  if start ge 0
    let level = (time ge start) * (time lt stop)
    let last = (time ge (stop - 2u)) * (time lt stop)
    let reference = 0
    let reference = mean(v(vref) * last) / mean(last + 1e-30)
    if reference lt 0.3
      let settled = 0
    end
    let error = 999
    let error = 100 * vecmax(level * high * abs(v(vref) - reference)) / reference
    if error gt worst
      let worst = error
    end
    let bad = bad + level * high * (abs(v(vref) - reference) gt (0.01 * reference))
  end
  let start = stop
end

* LATENCY
* The longest unbroken run of bad samples, found one run at a time from the earliest.
let longest = 0
let rest = bad
let runs = 0
while (vecmax(rest) gt 0.5) and (runs lt 1000)
  let first = vecmin(rest * time + (1 - rest))
  let good = (time gt first) * (1 - bad)
  let after = vecmin(good * time + (1 - good))
  if after gt tend
    let after = tend + dt
  end
  if (after - first) gt longest
    let longest = after - first
  end
  let rest = rest * (time ge after)
  let runs = runs + 1
end

* READY must be high again at the end, or a flag that never rose would read as honest.
if (settled gt 0) and (start gt 0) and (high[n-1] gt 0.5)
  let readyerr = worst
  let latency = 1e6 * longest
end
echo "vref_step_err_pct = $&steperr"
echo "ready_step_err_pct = $&readyerr"
echo "ready_latency_us = $&latency"
.endc
