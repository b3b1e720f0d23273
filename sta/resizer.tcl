# The Resizer's buffer wire length of one cell on every routing layer, in a fresh session and
# after rsz::find_max_wire_length. Environment: OLRA_CELL, OLRA_WAY (kit_layer, setrc or olra),
# OLRA_LIBERTY, OLRA_OUT (a CSV row a layer and state, appended and closed at once, so a crash
# keeps what came before), OLRA_RC (layer r c ..., in kOhm/um and pF/um, for way olra).
set cell_name $env(OLRA_CELL)
set way $env(OLRA_WAY)
set out_path $env(OLRA_OUT)
set layers {li1 met1 met2 met3 met4 met5}
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# the cell LEF's NOWIREEXTENSIONATPIN is obsolete syntax and harmless
suppress_message ODB 220
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $env(OLRA_LIBERTY)
# every rsz:: command wants a linked design; an empty one will do
read_verilog [file join [file dirname [info script]] empty.v]
link_design empty

if {$way eq "setrc"} {
  source $env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
}
array set fitted {}
if {$way eq "olra"} {
  foreach {layer r c} $env(OLRA_RC) {
    set fitted($layer) [list $r $c]
  }
}
set cell [get_lib_cells */sky130_fd_sc_hd__$cell_name]
if {[llength $cell] != 1} {
  puts "Error: no single cell $cell_name in $env(OLRA_LIBERTY)"
  exit 1
}

# setRC.tcl leaves the signal wire on met1, so each layer is set after it
proc layer_rc {layer} {
  global way fitted
  if {$way eq "olra"} {
    lassign $fitted($layer) r c
    set_wire_rc -resistance $r -capacitance $c
  } else {
    set_wire_rc -layer $layer
  }
}

proc measure {state} {
  global layers cell cell_name way out_path
  foreach layer $layers {
    layer_rc $layer
    set scene [sta::cmd_scene]
    set r [est::wire_signal_resistance $scene]
    set c [est::wire_signal_capacitance $scene]
    set length [rsz::find_buffer_max_wire_length $cell $scene]
    set row [list $cell_name $way $layer $state [format %.9g $r] [format %.9g $c] \
               [format %.9g $length] [format %.9g [rsz::resize_target_slew rise]] \
               [format %.9g [rsz::resize_target_slew fall]]]
    set stream [open $out_path a]
    puts $stream [join $row ,]
    close $stream
  }
}

measure fresh
# sets the Resizer's target slews, as report_buffers and every repair command also do
rsz::find_max_wire_length
measure after
exit
