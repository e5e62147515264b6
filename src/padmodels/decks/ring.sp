* $title
$header
.option $ring_options
.include "$netlist"
.include "$cells"

* supplies
$supplies

* input ports
$inputs

* pad ring
$ring

* board nets
$board

* hold of an enabled pad at its starting rail
$hold
