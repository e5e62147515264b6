# Path description that is not TOML
input_transition = 0.5
[[path]
name = "in_a_to_out16"
