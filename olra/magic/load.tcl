# Read one cell of a GDS file and make it the edit cell. olra/extract.py puts this text before
# each extraction script.
proc olra_load {gds cell} {
    crashbackups stop
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "no cell $cell in $gds"
    }
    load $cell
    select top cell
}

