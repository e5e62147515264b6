# Lumped net just below zero capacitance
[[case]]
name = "lumped"
end = -1e-9
