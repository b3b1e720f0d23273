# Time the two-cell stage (stage.v) through one net's SPEF.
# Environment: OLRA_LIBERTY (the cells' Liberty) and OLRA_SPEF (the net route).
read_liberty $env(OLRA_LIBERTY)
read_verilog [file join [file dirname [info script]] stage.v]
link_design stage
read_spef $env(OLRA_SPEF)

create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports in]
set_output_delay 0 -clock clk [get_ports out]
set_input_transition 0.05 [get_ports in]

report_units
foreach edge {rise fall} {
  puts "@olra edge $edge"
  report_checks -${edge}_through [get_pins u2/A] -fields {slew cap input_pins} -digits 6
}
exit
