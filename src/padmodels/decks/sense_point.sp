* sense point: output levels around one input rise and fall, and the last crossings of 1% and 99% after each
alter cload = $load
alter @vin[pulse] = [ $low $high $start $rise $fall $width $period ]
tran $step $stop
meas tran level_start find v($output) at=$before_up
meas tran level_middle find v($output) at=$before_down
meas tran level_end find v($output) at=$end
meas tran last_first_high when v($output)=$level_high cross=LAST from=$start to=$before_down
meas tran last_first_low when v($output)=$level_low cross=LAST from=$start to=$before_down
meas tran last_second_high when v($output)=$level_high cross=LAST from=$before_down to=$stop
meas tran last_second_low when v($output)=$level_low cross=LAST from=$before_down to=$stop
