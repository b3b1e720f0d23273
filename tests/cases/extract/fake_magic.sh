#!/bin/sh
# Stand-in for magic in tests/test_extract.py. OLRA_FAKE_MODE picks the fault; "ok" is a whole run.
# Runs in the run folder (cwd). OLRA_FAKE_DATA is tests/cases/extract, where the fixtures lie.
# The variant is read from the line "set olra_variant ..." of ./extract.tcl.
data="$OLRA_FAKE_DATA"
mode="${OLRA_FAKE_MODE:-ok}"
cell=sky130_fd_sc_hd__inv_1
if grep -q "^set olra_variant rc" extract.tcl; then variant=rc; else variant=c; fi
echo "Magic 8.3 revision 629 - fake for OLRA tests"
echo "Loading \"extract.tcl\" from command line."
echo "pid $$" > fake.pid

case "$mode" in
    exit) echo "Error: something went wrong"; exit 3 ;;
    segv) kill -SEGV $$ ;;
    hang) sleep 60 & echo "child $!" >> fake.pid; wait; exit 0 ;;
esac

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
if [ "$mode" = nets0 ]; then
    echo "Total Nets: 0"; echo "Nets extracted: 0 (0.000000)"
else
    echo "Total Nets: 6"; echo "Nets extracted: 6 (1.000000)"
fi
echo "exttospice finished."
[ "$mode" = nodone ] || echo "OLRA extract done"
exit 0
