* arc point: ramp up, hold, ramp down, hold
alter cload = $load
alter @vin[pulse] = [ $low $high $start $rise $fall $width $period ]
tran $step $stop
meas tran delay_up trig v($input) val=$input_up rise=1 targ v($output) val=$output_up $edge_up=1
meas tran delay_down trig v($input) val=$input_down fall=1 targ v($output) val=$output_down $edge_down=1
meas tran slew_up trig v($output) val=$slew_up_from $edge_up=1 targ v($output) val=$slew_up_to $edge_up=1
meas tran slew_down trig v($output) val=$slew_down_from $edge_down=1 targ v($output) val=$slew_down_to $edge_down=1
meas tran level_start find v($output) at=$before_up
meas tran level_middle find v($output) at=$before_down
meas tran level_end find v($output) at=$end
meas tran charge_up integ i(vin) from=$before_up to=$before_down
meas tran charge_down integ i(vin) from=$before_down to=$end
meas tran standing_low find i(vin) at=$before_up
meas tran settle_up when v($output)=$settle_up_level $edge_up=1
meas tran settle_down when v($output)=$settle_down_level $edge_down=1
