* MISMATCH SAMPLE OR NOMINAL RUN
* sample is 1 in a mismatch sample, 0 in a nominal run and -1 where the two signs disagree. The signs are
* a mismatch section among the .lib lines of run.sp, and two equal probe transistors (xprobe1, xprobe2)
* that drew different thresholds. The seed cannot tell, because sample 1 runs with the nominal seed.
let first = @n.xprobe1.nsg13_lv_nmos[delvto]
let second = @n.xprobe2.nsg13_lv_nmos[delvto]
let drawn = abs(first - second) gt 1n
let listed = 0
fopen deckfile run.sp r
fread line $deckfile length
while $length >= 0
  strslice head "$line" 0 4
  strcmp other "$head" ".lib"
  strstr section "$line" "_mismatch"
  if ($other = 0) and ($section ge 0)
    let listed = 1
  end
  fread line $deckfile length
end
fclose $deckfile
let sample = -1
if listed = drawn
  let sample = listed
end
set sample = "$&sample"
echo "mismatch sample: $sample (libraries $&listed, probes $&drawn)"
