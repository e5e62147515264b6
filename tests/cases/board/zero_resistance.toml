# Ladder whose sections have no resistance
[[case]]
name = "ladder"
sections = 5
resistance = 0.0
capacitance = 1.0
end = 2.0
