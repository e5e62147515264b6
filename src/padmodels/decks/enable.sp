* $title
$header
.include "$netlist"

* supplies
$supplies

* enable ramp, other inputs, load and the switch that holds the pad at its starting rail
Vin $input 0 pulse($low $high 0 1p 1p 1n 2n)
$ties
X1 $ports $cell
Cload $output 0 1p
Shold $output hold gate 0 holdswitch
Vhold hold 0 0
Vgate gate 0 pwl(0 1 1n 1 1.001n 0)
.model holdswitch sw vt=0.5 vh=0 ron=0.01 roff=1e12
