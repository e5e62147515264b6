* enable point: pad held at the starting rail until the enable crosses its threshold, then one enable edge
alter cload = $load
alter vhold dc = $hold
alter @vin[pulse] = [ $low $high $start $ramp $ramp $width $period ]
alter @vgate[pwl] = [ 0 1 $release 1 $opened 0 ]
tran $step $stop
meas tran delay trig v($input) val=$input_level $input_edge=1 targ v($output) val=$output_level $edge=1
meas tran slew trig v($output) val=$slew_from $edge=1 targ v($output) val=$slew_to $edge=1
meas tran level_start find v($output) at=$before
meas tran hold_current find i(vhold) at=$before
meas tran level_end find v($output) at=$end
meas tran settle when v($output)=$settle_level $edge=1
