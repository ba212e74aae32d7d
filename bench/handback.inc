* QB, the node of the eight Q0 units, gets no nodeset. With one, at any value, Newton on the extracted
* core at fast ended with every node at its transient value and the iterations exhausted. The core's
* other internal nodes keep theirs: without them Newton diverged at slow_hot.
* A bench that sourced a deck of its own names it in deck.
if $?deck = 0
  set deck = run.sp
end
wrnodev handback.ic
echo "* operating point from the settled transient" > handback.sp
fopen icfile handback.ic r
fread line $icfile length
while $length >= 0
  strslice head "$line" 0 3
  strcmp other "$head" ".ic"
  strstr incore "$line" ".xcore.qb)"
  if ($other = 0) and ($incore lt 0)
    strslice rest "$line" 4 200
    echo ".nodeset $rest" >> handback.sp
  end
  fread line $icfile length
end
fclose $icfile
echo ".include $deck" >> handback.sp
echo ".options sparse" >> handback.sp
source handback.sp
