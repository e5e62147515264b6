* $title
$header
.include "$netlist"

* supplies
$supplies

* input ramp, other inputs and load
Vin $input 0 pulse($low $high 0 1p 1p 1n 2n)
$ties
$probes
X1 $ports $cell
Cload $output 0 1p
