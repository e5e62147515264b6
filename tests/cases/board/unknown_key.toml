# Lumped net with a key that no board net has
[[case]]
name = "lumped"
end = 1.0
inductance = 1.0
