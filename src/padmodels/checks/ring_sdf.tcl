# Pad ring SDF read-back
source [file join [file dirname [info script]] ring_load.tcl]
read_sdf $sdf

# List every arc that the SDF left unannotated
puts "@@annotation all"
report_annotated_delay -report_unannotated
puts "@@end annotation"
puts "@@done"
