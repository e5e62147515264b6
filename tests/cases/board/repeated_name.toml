# Two cases of one name
[[case]]
name = "lumped"
end = 1.0

[[case]]
name = "lumped"
end = 5.0
