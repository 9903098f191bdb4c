# ------------------------------------------------------------------------------
# load.tcl            Net load of every written input pin
# ------------------------------------------------------------------------------
read_liberty $::env(ATTERM_DRIVER_LIB)
read_liberty $::env(ATTERM_LIB)
read_verilog $::env(ATTERM_VERILOG)
link_design $::env(ATTERM_TOP)
report_units

# The net report gives the least and greatest load over both edges, and the
# path reports give the load of each edge, from the range for min paths.
foreach driver [get_cells second_*] {
  set net [get_nets -of_objects [get_pins [get_full_name $driver]/Y]]
  set load [get_pins -of_objects $net -filter "direction == input"]
  puts "load [get_full_name $load]"
  report_net -digits 6 [get_full_name $net]
  foreach edge {rise fall} {
    foreach delay {max min} {
      puts "path [get_full_name $load] $edge $delay"
      report_checks -unconstrained -path_delay $delay -${edge}_to $load \
        -fields {slew cap} -digits 6
    }
  }
}
