# Design rules of one bidirectional pad

# Read the library and the netlist
read_liberty $::env(LIBERTY)
puts "liberty_limits: read $::env(LIBERTY)"
read_verilog $::env(NETLIST)
link_design pad_top

# Set the board load, the receive load and the input slews
set_load $::env(PAD_LOAD) [get_ports pad]
set_load $::env(P2C_LOAD) [get_ports p2c]
set_input_transition $::env(DATA_SLEW) [get_ports c2p]
set_input_transition $::env(ENABLE_SLEW) [get_ports c2p_en]
set_input_transition $::env(PAD_SLEW) [get_ports pad]

# Report every pin past its limit
report_check_types -max_capacitance -max_slew -violators -digits 4
puts "liberty_limits: checked"
