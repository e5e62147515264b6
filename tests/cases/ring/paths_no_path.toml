# Path description without a path
input_transition = 0.5
