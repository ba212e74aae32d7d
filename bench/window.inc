* window figures of a push and a pull on VREF
* The deck saves v(vdd), v(vref) and v(ready) and sets pushfrom and pullfrom, the starts of the push up
* and the pull down in seconds.
.control
let vsupply = vecmax(v(vdd))
set supply = "$&vsupply"
linearize v(vref) v(ready)

* FAILING VALUES
* Set in the linearized plot, so that a figure left unmeasured prints its failing value.
let edgehigh = 999
let edgelow = 999
let readyfalls = 999
let backhigh = 0
let backlow = 0
let n = length(time)
let dt = time[1] - time[0]
let rdy = v(ready) gt ($supply / 2)
let rnow = rdy[1,n-1]
let rprev = rdy[0,n-2]
let tnext = time[1,n-1]
let vnext = v(vref)[1,n-1]
let rises = rnow * (1 - rprev)
let falls = rprev * (1 - rnow)

* SETTLED VREF
let before = (time ge ($pushfrom - 5e-6)) * (time lt $pushfrom)
let vsettled = mean(before * v(vref)) / mean(before + 1e-30)

* HOLD
* Falls count only when READY rose at least 60 us before the push.
let tfirst = vecmin(rises * tnext + (1 - rises) * 1)
if tfirst le ($pushfrom - 60e-6)
  let readyfalls = mean(falls * (tnext gt tfirst) * (tnext lt $pushfrom)) * (n - 1)
end

* EDGES
* Each edge is taken at READY's first fall in its part of the run. READY must be back for the last
* microsecond before the pull and before the end.
let pushing = falls * (tnext ge $pushfrom) * (tnext lt $pullfrom)
let pulling = falls * (tnext ge $pullfrom)
if (vecmax(pushing) gt 0.5) and (vsettled gt 0.1)
  let tfall = vecmin(pushing * tnext + (1 - pushing) * 1)
  let atfall = abs(tnext - tfall) lt (dt / 2)
  let edgehigh = 100 * (mean(atfall * vnext) / mean(atfall) - vsettled) / vsettled
  let restend = (time ge ($pullfrom - 1e-6)) * (time lt $pullfrom)
  let backhigh = (mean(rdy * restend) / mean(restend + 1e-30)) gt 0.99
end
if (vecmax(pulling) gt 0.5) and (vsettled gt 0.1)
  let tfall = vecmin(pulling * tnext + (1 - pulling) * 1)
  let atfall = abs(tnext - tfall) lt (dt / 2)
  let edgelow = 100 * (vsettled - mean(atfall * vnext) / mean(atfall)) / vsettled
  let restend = time ge (time[n-1] - 1e-6)
  let backlow = (mean(rdy * restend) / mean(restend)) gt 0.99
end

echo "vref_settled = $&vsettled"
echo "edge_high_pct = $&edgehigh"
echo "edge_low_pct = $&edgelow"
echo "ready_falls = $&readyfalls"
echo "ready_back_high = $&backhigh"
echo "ready_back_low = $&backlow"
.endc
