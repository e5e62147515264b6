# Input held at a level that is not 0 or 1
input_transition = 0.5
[[path]]
name = "in_a_to_out16"
from = "in_a"
to = "out16"
held = { in_b = 2, in_en = 0, in_dir = 1 }
gated = true
