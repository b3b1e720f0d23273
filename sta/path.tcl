# Time the buffered met2 path (path.v) from in to the receiver's input u4/A, both edges.
# Environment: OLRA_LIBERTY, OLRA_DELAY_CALC, and either OLRA_SPEF (the four nets' parasitics;
# the timed path's SDF is then written to OLRA_SDF_OUT) or OLRA_SDF (an SDF to read back in their
# place).
set_delay_calculator $env(OLRA_DELAY_CALC)
puts "@olra calculator $env(OLRA_DELAY_CALC)"
read_liberty $env(OLRA_LIBERTY)
read_verilog [file join [file dirname [info script]] path.v]
link_design path

if {[info exists env(OLRA_SPEF)] == [info exists env(OLRA_SDF)]} {
  puts "Error: set one of OLRA_SPEF and OLRA_SDF"
  exit 1
}
if {[info exists env(OLRA_SPEF)]} {
  read_spef $env(OLRA_SPEF)
} else {
  read_sdf $env(OLRA_SDF)
}

create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports in]
set_output_delay 0 -clock clk [get_ports out]
set_input_transition 0.05 [get_ports in]

report_units
foreach net {n1 n2 n3 n4} {
  puts "@olra net $net"
  report_net -digits 6 $net
}
foreach edge {rise fall} {
  puts "@olra edge $edge"
  report_checks -${edge}_from [get_ports in] -through [get_pins u4/A] \
    -fields {slew cap input_pins} -digits 6
}
if {[info exists env(OLRA_SPEF)]} {
  write_sdf -digits 6 -no_timestamp $env(OLRA_SDF_OUT)
}
exit
