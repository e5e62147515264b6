* disable point: one enable edge with the pad held, delay to the driver current at 10% of its value before
alter cload = $load
alter vhold dc = $hold
alter @vin[pulse] = [ $low $high $start $ramp $ramp $width $period ]
tran $step $stop
meas tran current_before find i(vhold) at=$before
meas tran input_time when v($input)=$input_level $input_edge=1
let current_target = $share * current_before
meas tran current_time when i(vhold)=$$&current_target cross=LAST from=$start to=$stop
let delay = current_time - input_time
print delay
let current_upper = $upper * current_before
let current_lower = $lower * current_before
meas tran upper_time when i(vhold)=$$&current_upper cross=LAST from=$start to=$stop
meas tran lower_time when i(vhold)=$$&current_lower cross=LAST from=$start to=$stop
let current_fall = lower_time - upper_time
print current_fall
meas tran current_end find i(vhold) at=$end
meas tran current_most max i(vhold) from=$start to=$stop
meas tran current_least min i(vhold) from=$start to=$stop
