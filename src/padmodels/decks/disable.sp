* $title
$header
.include "$netlist"

* supplies
$supplies

* enable ramp, other inputs, load and the source that holds the pad at the output threshold
Vin $input 0 pulse($low $high 0 1p 1p 1n 2n)
$ties
X1 $ports $cell
Cload $output 0 1p
Vhold $output 0 0
