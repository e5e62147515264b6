# End capacitor given as a boolean
[[case]]
name = "lumped"
end = true
