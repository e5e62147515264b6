# Ring path to a port that the ring lacks
input_transition = 0.5
[[path]]
name = "in_a_to_out8"
from = "in_a"
to = "out8"
held = { in_b = 0, in_en = 0, in_dir = 1 }
gated = true
