* Ideal ramp into a series resistor and a load capacitor
Vin in 0 pulse(0 1 0 1p 1p 1n 2n)
Rdrive in out 500
Cload out 0 1p
