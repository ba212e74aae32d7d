* edges of an EN low pulse
* Expects from the deck the transient plot with v(vdd) and v(en). Sets edge to EN's last rise and
* readyfrom to its last fall, for settle.inc. Without a fall, readyfrom is 0, so every READY rise counts.
.control
let n = length(time)
let vhigh = v(en) gt (vecmax(v(vdd)) / 2)
let rising = vhigh[1,n-1] * (1 - vhigh[0,n-2])
let falling = vhigh[0,n-2] * (1 - vhigh[1,n-1])
let tedge = vecmax(rising * time[1,n-1])
let tfall = vecmax(falling * time[1,n-1])
set edge = "$&tedge"
set readyfrom = "$&tfall"
set powerdown = 0
.endc
