# Board description that is not TOML
[[case]
name = "lumped"
end = 5.0
