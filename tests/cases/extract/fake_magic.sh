#!/bin/sh
# Stand-in for magic in tests/test_extract.py (cells) and tests/test_routes.py (routes).
# OLRA_FAKE_MODE picks the fault; "ok" is a whole run. Runs in the run folder (cwd);
# OLRA_FAKE_DATA is tests/cases/extract, where the fixtures lie. ./extract.tcl tells a cell run
# (a line "set olra_variant ...") from a route run, whose cell is named by "set olra_cell ...".
data="$OLRA_FAKE_DATA"
mode="${OLRA_FAKE_MODE:-ok}"
echo "Magic 8.3 revision 629 - fake for OLRA tests"
echo "Loading \"extract.tcl\" from command line."
echo "pid $$" > fake.pid

case "$mode" in
    exit) echo "Error: something went wrong"; exit 3 ;;
    segv) kill -SEGV $$ ;;
    hang) sleep 60 & echo "child $!" >> fake.pid; wait; exit 0 ;;
esac

if grep -q "^set olra_variant" extract.tcl; then
    cell=sky130_fd_sc_hd__inv_1
    nets=6
    if grep -q "^set olra_variant rc" extract.tcl; then variant=rc; else variant=c; fi
    cp "$data/inv_1.ext" "$cell.ext"
    [ "$variant" = rc ] && [ "$mode" != nores ] && cp "$data/inv_1.res.ext" "$cell.res.ext"
    case "$mode" in
        nonetlist) ;;
        nodevice) grep -v '^X' "$data/inv_1_$variant.spice" > "$cell.spice" ;;
        nor)      grep -v '^R' "$data/inv_1_$variant.spice" > "$cell.spice" ;;
        noc)      grep -v '^C' "$data/inv_1_$variant.spice" > "$cell.spice" ;;
        withr)    cp "$data/inv_1_rc.spice" "$cell.spice" ;;
        ports)    sed 's/^\.subckt \(.*\) Y$/.subckt \1 Z/' "$data/inv_1_$variant.spice" > "$cell.spice" ;;
        *)        cp "$data/inv_1_$variant.spice" "$cell.spice" ;;
    esac
else
    cell=$(sed -n 's/^set olra_cell //p' extract.tcl)
    nets=1
    case "$mode" in
        noc)     sed 's/^node "A" 89 7800.5/node "A" 89 0/' "$data/route.ext" > "$cell.ext" ;;
        layer)   sed 's/ m2 / m1 /' "$data/route.ext" > "$cell.ext" ;;
        twonets) sed 's/^equiv.*/node "B" 0 10.0 19986 0 m2 0 0/' "$data/route.ext" > "$cell.ext" ;;
        coupled) { cat "$data/route.ext"; echo 'cap "A" "X" 12.5'; } > "$cell.ext" ;;
        noext)   ;;
        *)       cp "$data/route.ext" "$cell.ext" ;;
    esac
    case "$mode" in
        nores)    ;;
        noresist) grep -v '^resist' "$data/route.res.ext" > "$cell.res.ext" ;;
        open)     sed 's/^resist "B" "A"/resist "B" "C"/' "$data/route.res.ext" > "$cell.res.ext" ;;
        *)        cp "$data/route.res.ext" "$cell.res.ext" ;;
    esac
fi

[ "$mode" = nets0 ] && nets=0
echo "Total Nets: $nets"
echo "Nets extracted: $nets ($nets.000000)"
echo "exttospice finished."
[ "$mode" = nodone ] || echo "OLRA extract done"
exit 0
