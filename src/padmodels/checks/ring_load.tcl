# Pad ring design load
source $::env(RING_SETTINGS)

# Read the pad libraries first, so that set_input_transition takes their slew thresholds
foreach library $pad_libraries {
  read_liberty $library
}
foreach library $cell_libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $design
foreach file $spef_files {
  read_spef $file
}
set sta_internal_bidirect_instance_paths_enabled 1
set_input_transition $input_transition [all_inputs]
