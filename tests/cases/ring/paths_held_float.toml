# Input held at a level written as a real number
input_transition = 0.5
[[path]]
name = "in_a_to_out16"
from = "in_a"
to = "out16"
held = { in_b = 0, in_en = 0, in_dir = 1.0 }
gated = true
