# ------------------------------------------------------------------------------
# paths.tcl           Kit inverter paths onto the written input pins
# ------------------------------------------------------------------------------
read_liberty $::env(ATTERM_DRIVER_LIB)
read_liberty $::env(ATTERM_LIB)
read_verilog $::env(ATTERM_VERILOG)
link_design $::env(ATTERM_TOP)
report_units

set_input_delay 0 [all_inputs]
set_input_transition $::env(ATTERM_INPUT_SLEW) [all_inputs]

# one path per pin, edge and delay, ending on the pin that the second
# inverter drives; min paths load the pin with the least end of its range
foreach driver [get_cells second_*] {
  set net [get_nets -of_objects [get_pins [get_full_name $driver]/Y]]
  set load [get_pins -of_objects $net -filter "direction == input"]
  foreach edge {rise fall} {
    foreach delay {max min} {
      puts "path [get_full_name $load] $edge $delay"
      report_checks -unconstrained -path_delay $delay -${edge}_to $load \
        -fields {slew cap} -digits 4
    }
  }
}
