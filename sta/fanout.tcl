# Time one netlist of the fan-out bench ($OLRA_DESIGN.v beside this script) from in to each port
# of OLRA_ENDS, both edges, with no wire.
# Environment: OLRA_LIBERTY, OLRA_DESIGN, OLRA_ENDS (output ports, space-separated).
read_liberty $env(OLRA_LIBERTY)
read_verilog [file join [file dirname [info script]] $env(OLRA_DESIGN).v]
link_design $env(OLRA_DESIGN)

create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports in]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.05 [get_ports in]
set_load 0 [all_outputs]

report_units
foreach end $env(OLRA_ENDS) {
  puts "@olra end $end"
  foreach edge {rise fall} {
    puts "@olra edge $edge"
    report_checks -${edge}_from [get_ports in] -to [get_ports $end] \
      -fields {slew cap input_pins} -digits 6
  }
}
exit
