* trip point: one slow ramp up and one down on the pin, each held, time of the largest input current on each
alter cload = $load
alter @vin[pulse] = [ $low $high $start $ramp $ramp $hold $period ]
tran $step $stop 0 $largest
let magnitude = abs(i(vin))
meas tran peak_up_at max_at magnitude from=$start to=$before_down
meas tran peak_down_at max_at magnitude from=$before_down to=$stop
