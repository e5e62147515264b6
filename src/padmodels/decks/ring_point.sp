* ring path point: crossings of every stage, and the end pin's level before and after each edge
tran $step $stop
$crossings
$levels
