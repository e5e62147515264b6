# Input transition just above zero, with every optional key
input_transition = 1e-9
[[path]]
name = "in_a_to_out16"
from = "in_a"
to = "out16"
held = { in_b = 0, in_en = 0, in_dir = 1 }
gated = true
edges = ["fall"]
through = ["pad_out16/c2p"]
