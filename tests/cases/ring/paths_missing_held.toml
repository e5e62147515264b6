# Path without its held inputs
input_transition = 0.5
[[path]]
name = "in_a_to_out16"
from = "in_a"
to = "out16"
gated = true
