# Path name that is not one word
input_transition = 0.5
[[path]]
name = "in a to out16"
from = "in_a"
to = "out16"
held = { in_b = 0, in_en = 0, in_dir = 1 }
gated = true
