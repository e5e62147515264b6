# Case name that is not one word
[[case]]
name = "lumped 5pf"
end = 5.0
