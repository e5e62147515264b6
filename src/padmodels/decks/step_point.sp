* step point: the pin at one level, stepped to another and held, charge that its source delivers
alter cload = $load
alter @vin[pulse] = [ $first $second $start $edge $edge $hold $period ]
tran $step $stop 0 $largest
meas tran charge integ i(vin) from=$before to=$stop
meas tran third_quarter integ i(vin) from=$half to=$quarter
meas tran last_quarter integ i(vin) from=$quarter to=$stop
meas tran standing_before find i(vin) at=$before
