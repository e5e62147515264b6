# Section count just below zero
[[case]]
name = "ladder"
sections = -1
resistance = 50.0
capacitance = 1.0
end = 2.0
