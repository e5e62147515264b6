# Ladder without its end capacitor
[[case]]
name = "ladder"
sections = 5
resistance = 50.0
capacitance = 1.0
