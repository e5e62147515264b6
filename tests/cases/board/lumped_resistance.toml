# Lumped net with a resistance
[[case]]
name = "lumped"
resistance = 50.0
end = 5.0
