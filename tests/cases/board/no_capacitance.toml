# Ladder with no capacitor anywhere
[[case]]
name = "ladder"
sections = 5
resistance = 50.0
capacitance = 0.0
end = 0.0
