* start-up hand-off figures of a wake transient
* Expects from the deck, in the transient plot, the vectors kick (the injector's enable, V), copy (the
* final-point MB current, A) and unit (the current of one reference unit, A), and the variables edge
* (EN edge, s) and handoffunits (reference units in the hand-off threshold).
.control
let handoffs = -1
let handoffratio = 0
let releaseratio = 0
let kickhalf = vecmax(v(vdd)) / 2
let kickn = length(kick)
let above = kick gt kickhalf
let falls = above[0,kickn-2] * (1 - above[1,kickn-1]) * (time[1,kickn-1] ge $edge)
if length(falls) gt 1
  let handoffs = mean(falls) * (kickn - 1)
end
let copyend = abs(copy[length(copy)-1])
let unitend = abs(unit[length(unit)-1])
if unitend gt 0
  let handoffratio = copyend / (unitend * $handoffunits)
  let releaseratio = copyend / unitend
end
echo "handoffs = $&handoffs"
echo "handoff_ratio = $&handoffratio"
echo "release_ratio = $&releaseratio"
.endc
