# Pad ring paths
source [file join [file dirname [info script]] ring_load.tcl]

# Hold the other inputs as the ngspice run does, so that no side state of a core cell is assumed
proc report_paths {calculator} {
  global paths
  foreach path $paths {
    lassign $path name edge from_option from through to_option to held
    foreach {port level} $held {
      set_case_analysis $level [get_ports $port]
    }
    set arguments [list -unconstrained $from_option [get_ports $from]]
    foreach pin $through {
      lappend arguments -through [get_pins $pin]
    }
    lappend arguments $to_option [get_ports $to] -fields {slew cap input_pin} -digits 6
    puts "@@path $calculator $name $edge"
    eval report_checks $arguments
    puts "@@end path"
    foreach {port level} $held {
      unset_case_analysis [get_ports $port]
    }
  }
}

# Time the paths with the default delay calculator
report_paths default

# Report the disable delays that write_sdf leaves out
foreach instance $three_state_instances {
  lassign $instance name enable pad
  puts "@@dcalc $name $enable $pad"
  report_dcalc -from $name/$enable -to $name/$pad -digits 6
  puts "@@end dcalc"
}
write_sdf -no_timestamp -no_version -digits 6 $sdf

# Time the same paths with Arnoldi on RC board nets; OpenSTA 3.1.0 crashes in Arnoldi on a net with no resistor
if {$arnoldi} {
  sta::set_delay_calculator arnoldi
  report_paths arnoldi
}
puts "@@done"
