# Path description without its input transition
[[path]]
name = "in_a_to_out16"
from = "in_a"
to = "out16"
held = { in_b = 0, in_en = 0, in_dir = 1 }
gated = true
