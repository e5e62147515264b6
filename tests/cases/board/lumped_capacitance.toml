# Lumped net with a capacitance a section
[[case]]
name = "lumped"
capacitance = 1.0
end = 5.0
