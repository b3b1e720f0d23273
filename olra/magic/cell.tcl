# OLRA cell extraction: variant rc (the cell's devices, R and C) or c (devices and C; no R).
# olra/extract.py writes this text into the run folder after a comment, four lines and
# olra/magic/load.tcl:
#   set olra_gds     <the kit's cell GDS>
#   set olra_cell    <sky130_fd_sc_hd__<cell>>
#   set olra_out     <netlist file name, written in the run folder>
#   set olra_variant <rc or c>
# Magic runs it once: magic -dnull -noconsole -rcfile <sky130A.magicrc> extract.tcl
# Any Tcl error exits 1 (Magic alone would stop the script and exit 0).
# The last line printed before quit is "OLRA extract done"; olra/extract.py looks for it.

proc olra_extract {gds cell out variant} {
    if {$variant ne "rc" && $variant ne "c"} {
        error "unknown variant $variant"
    }
    olra_load $gds $cell
    port makeall

    if {$variant eq "rc"} {
        # Extraction with the resistance network.
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist all
    } else {
        # Extraction without the resistance steps.
        extract all
    }

    # Netlist: settings named one by one, not "ext2spice lvs".
    ext2spice format ngspice
    ext2spice scale off
    ext2spice merge none
    ext2spice hierarchy off
    ext2spice blackbox off
    ext2spice renumber off
    ext2spice global off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist [expr {$variant eq "rc" ? "on" : "off"}]
    ext2spice -o $out
}

if {[catch {olra_extract $olra_gds $olra_cell $olra_out $olra_variant} olra_err]} {
    puts stderr "OLRA extract error: $olra_err"
    exit 1
}
puts stdout "OLRA extract done"
quit -noprompt
