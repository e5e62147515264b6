* small-signal point: pin at one DC level, admittance at one frequency
alter cload = $load
alter @vin[pulse] = [ $bias $bias 0 1p 1p 1n 2n ]
ac lin 1 $frequency $frequency
let admittance_imag = -imag(i(vin))
print admittance_imag
