* Ideal inverting amplifier, 1.2 V in and 3.3 V out, into a series resistor and a load capacitor
Vin in 0 pulse(0 1.2 0 1p 1p 1n 2n)
Einvert flip 0 in 0 -2.75
Vbias drive flip 3.3
Rdrive drive out 500
Cload out 0 1p
