* sense point: output levels around one input rise and fall
alter cload = $load
alter @vin[pulse] = [ $low $high $start $rise $fall $width $period ]
tran $step $stop
meas tran level_start find v($output) at=$before_up
meas tran level_middle find v($output) at=$before_down
meas tran level_end find v($output) at=$end
