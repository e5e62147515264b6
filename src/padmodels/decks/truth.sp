* $title
$header
.include "$netlist"

* supplies
$supplies

* static inputs and pad probe
$ties
Rprobe $output probe 100k
Vprobe probe 0 0
X1 $ports $cell
