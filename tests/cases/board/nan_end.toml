# End capacitor that is not a number
[[case]]
name = "lumped"
end = nan
