# Section count given as a boolean
[[case]]
name = "ladder"
sections = true
resistance = 50.0
capacitance = 1.0
end = 2.0
