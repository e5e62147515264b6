* capacitance point: one ramp up and one down on the pin, charge that its source delivers over each
alter cload = $load
alter @vin[pulse] = [ $low $high $start $rise $fall $width $period ]
tran $step $stop
meas tran charge_up integ i(vin) from=$before_up to=$before_down
meas tran charge_down integ i(vin) from=$before_down to=$end
meas tran standing_low find i(vin) at=$before_up
meas tran standing_high find i(vin) at=$before_down
