# Time the fan-out path (fanout.v) from in to out1 and to out, both edges, with no wire.
# Environment: OLRA_LIBERTY.
read_liberty $env(OLRA_LIBERTY)
read_verilog [file join [file dirname [info script]] fanout.v]
link_design fanout

create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports in]
set_output_delay 0 -clock clk [get_ports {out1 out}]
set_input_transition 0.05 [get_ports in]
set_load 0 [get_ports {out1 out}]

report_units
foreach end {out1 out} {
  puts "@olra end $end"
  foreach edge {rise fall} {
    puts "@olra edge $edge"
    report_checks -${edge}_from [get_ports in] -to [get_ports $end] \
      -fields {slew cap input_pins} -digits 6
  }
}
exit
