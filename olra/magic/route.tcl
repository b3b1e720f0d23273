# OLRA route extraction: one straight wire, its R between the labels A and B, its C to substrate.
# olra/wires/route_extract.py writes this text into the run folder after a comment, two lines and
# olra/magic/load.tcl:
#   set olra_gds  <the route's GDS file>
#   set olra_cell <the route's top cell, li1_1000um>
# A is a port (pin purpose), B a plain label: extresist then drives the net from A and keeps
# B as a node. Ports at both ends crash extresist in Magic 8.3.629 (segfault in ResExtractNet).
# Any Tcl error exits 1; the last line printed before quit is "OLRA extract done".

proc olra_route {gds cell} {
    olra_load $gds $cell
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist all
}

if {[catch {olra_route $olra_gds $olra_cell} olra_err]} {
    puts stderr "OLRA extract error: $olra_err"
    exit 1
}
puts stdout "OLRA extract done"
quit -noprompt
