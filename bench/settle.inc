* settling figures of a wake or ramp transient
* Expects from the deck the transient plot with v(vdd), v(vref), v(ready) and i(vmacro), and the variables
* edge (EN edge or ramp end, s), readyfrom (start of the window in which READY's rises count, s) and powerdown
* (1 when the run starts in power-down, so that ipd means something). They are variables, not vectors,
* because linearize opens a plot of its own.
.control
let vsupply = vecmax(v(vdd))
set supply = "$&vsupply"
linearize v(vref) v(ready) i(vmacro)
let vhalf = $supply / 2
let tedge = $edge
let tready = $readyfrom
let n = length(time)
let dt = time[1] - time[0]
let tend = time[n-1]

* FINAL VALUE
let lastwin = time ge (tend - 2u)
let vfinal = mean(v(vref) * lastwin) / mean(lastwin)
let inwindow = (vfinal ge 0.60) * (vfinal le 0.75)

* VREF ENTERING 1 PERCENT FOR GOOD
let band = 0.01 * vfinal
let outside = (abs(v(vref) - vfinal) gt band) * (time ge tedge)
let tsettle = vecmax(outside * time) + dt

* READY RISES
let rdy = v(ready) gt vhalf
let rnow = rdy[1,n-1]
let rprev = rdy[0,n-2]
let tnext = time[1,n-1]
let rises = rnow * (1 - rprev) * (tnext ge tready)
let nrises = mean(rises) * (n - 1)
let tfirst = vecmin(rises * tnext + (1 - rises) * 1)
let tlast = vecmax(rises * tnext)
let readyend = rdy[n-1]
let nearfirst = abs(tnext - tfirst) lt (dt / 2)
let vatready = mean(nearfirst * v(vref)[1,n-1]) / mean(nearfirst + 1e-30)
let readybefore = vecmax(v(ready) * (time lt tedge))

* WAKE TIME AND START
* Every figure starts failing and takes its value only under a condition that also needs the vectors it
* reads, so a missing signal leaves 999 us, 0 and 999% in place.
let twake = 999
let started = 0
let errready = 999
let tmeasured = (vecmax(tsettle) - tedge) * 1e6
if tlast gt tmeasured * 1e-6 + tedge
  let tmeasured = (tlast - tedge) * 1e6
end
if tmeasured lt 0
  let tmeasured = 0
end
if (nrises gt 0.5) and (readyend gt 0.5) and (tsettle lt tend)
  let twake = tmeasured
end
let t20 = tedge + 20u
let at20 = (time ge t20) * (time lt (t20 + dt))
let v20 = mean(at20 * v(vref)) / mean(at20)
let r20 = mean(at20 * rdy) / mean(at20)
if (abs(v20 - vfinal) le band) and (r20 gt 0.5) and (inwindow gt 0.5)
  let started = 1
end
if nrises gt 0.5
  let errready = 100 * abs(vatready - vfinal) / vfinal
end

* VREF WHILE READY IS HIGH
let errhigh = 999
let highafter = rdy * (time ge tready)
if vecmax(highafter) gt 0.5
  let errhigh = 100 * vecmax(highafter * abs(v(vref) - vfinal)) / vfinal
end

* SUPPLY CURRENTS
let lastfive = time ge (tend - 5u)
let idd = -1e6 * mean(i(vmacro) * lastfive) / mean(lastfive)
let beforeedge = (time ge (tedge - 2u)) * (time lt tedge)
let ipd = -1e9 * mean(i(vmacro) * beforeedge) / mean(beforeedge + 1e-30)

echo "vref_final = $&vfinal"
echo "t_wake_us = $&twake"
echo "started = $&started"
echo "vref_err_at_ready_pct = $&errready"
echo "ready_max_before_v = $&readybefore"
echo "ready_err_max_pct = $&errhigh"
echo "idd_ua = $&idd"
if $powerdown gt 0.5
  echo "ipd_na = $&ipd"
end
.endc
