# Section count that is not whole
[[case]]
name = "ladder"
sections = 2.5
resistance = 50.0
capacitance = 1.0
end = 2.0
