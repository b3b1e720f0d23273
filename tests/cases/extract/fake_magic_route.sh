#!/bin/sh
# Stand-in for magic in the route tests of tests/test_routes.py. OLRA_FAKE_MODE picks the fault;
# "ok" is a whole run. Runs in the run folder (cwd); OLRA_FAKE_DATA is tests/cases/extract.
# The route's cell name is read from the line "set olra_cell ..." of ./extract.tcl.
data="$OLRA_FAKE_DATA"
mode="${OLRA_FAKE_MODE:-ok}"
cell=$(sed -n 's/^set olra_cell //p' extract.tcl)
echo "Magic 8.3 revision 629 - fake for OLRA tests"
echo "pid $$" > fake.pid

case "$mode" in
    exit) echo "Error: something went wrong"; exit 3 ;;
    segv) kill -SEGV $$ ;;
    hang) sleep 60 & echo "child $!" >> fake.pid; wait; exit 0 ;;
esac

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
if [ "$mode" = nets0 ]; then
    echo "Nets extracted: 0 (0.000000)"
else
    echo "Nets extracted: 1 (0.500000)"
fi
[ "$mode" = nodone ] || echo "OLRA extract done"
exit 0
