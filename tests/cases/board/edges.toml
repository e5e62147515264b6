# Cases just inside every limit
[[case]]
name = "thin_ladder"
sections = 1
resistance = 1e-9
capacitance = 0.0
end = 1e-9

[[case]]
name = "thin_lumped"
end = 1e-9

[[case]]
name = "bare_ladder"
sections = 2
resistance = 1.0
capacitance = 1e-9
end = 0.0
