# Pad ring SDF read-back
source $::env(RING_SETTINGS)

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
read_sdf $sdf

# List every arc that the SDF left unannotated
puts "@@annotation all"
report_annotated_delay -report_unannotated
puts "@@end annotation"
puts "@@done"
