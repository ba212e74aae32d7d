* regulation figures of a slow supply fall and return
* Expects from the deck the transient plot with v(vdd), v(vref) and v(ready), and the variables
* settled (a time after the wake-up at which VREF has settled at the full supply, s) and vlow (the
* bottom of the fall, V).
.control
let vminreg = 999
let errready = 999
let n = length(time)
let full = (time ge ($settled - 2u)) * (time lt $settled)
let vstart = mean(v(vref) * full) / mean(full + 1e-30)
let lastwin = time ge (time[n-1] - 2u)
let vend = mean(v(vref) * lastwin) / mean(lastwin)

* LOWEST REGULATING SUPPLY
* The highest supply at which VREF is outside 1% of its value at the full supply. When VREF never
* leaves the band, the bottom of the fall is printed as the bound.
let after = time ge $settled
let lost = after * (abs(v(vref) - vstart) gt (0.01 * vstart))
if vstart gt 0.3
  let vminreg = $vlow
  if vecmax(lost) gt 0.5
    let vminreg = vecmax(lost * v(vdd))
  end
end

* VREF WHILE READY IS HIGH
let high = after * (v(ready) gt (v(vdd) / 2))
if (vecmax(high) gt 0.5) and (high[n-1] gt 0.5) and (vend gt 0.3)
  let errready = 100 * vecmax(high * abs(v(vref) - vend)) / vend
end
echo "vdd_regulating_v = $&vminreg"
echo "ready_err_max_pct = $&errready"
.endc
