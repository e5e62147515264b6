# Ladder with a negative section resistance
[[case]]
name = "ladder"
sections = 5
resistance = -50.0
capacitance = 1.0
end = 2.0
