* $title
$header
.include "$netlist"

* supplies
$supplies

* source on the measured pin, other inputs and the pad load
Vin $input 0 pulse($low $high 0 1p 1p 1n 2n) ac 1
$ties
X1 $ports $cell
Cload $load_node 0 1p
Rload $load_node 0 1g
