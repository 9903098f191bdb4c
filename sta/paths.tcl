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

# one path per pin and edge, ending on the pin that the second inverter drives
foreach driver [get_cells second_*] {
  set net [get_nets -of_objects [get_pins [get_full_name $driver]/Y]]
  set load [get_pins -of_objects $net -filter "direction == input"]
  foreach edge {rise fall} {
    puts "path [get_full_name $load] $edge max"
    report_checks -unconstrained -path_delay max -${edge}_to $load -fields {slew cap} -digits 4
  }
}
