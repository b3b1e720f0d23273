# OLRA: two commands set everything up on a fresh machine.
#   make run    the venv, then `olra all` on the default cells at tt into build/
#   make test   the flow's build, pytest (some tests read build/), the signoff configurations, then
#               olra report
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
OLRA   := $(PY) -m olra
LIBS   := build/lib/rc/olra_tt.lib build/lib/c/olra_tt.lib build/lib/plain/olra_tt.lib

.PHONY: run test pytest signoff signoff-cells-rc signoff-cells-c signoff-plain signoff-wires venv clean samples routes refine study rclass release release-samples

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PY) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

run: venv
	$(OLRA) all

build/.flow: $(VENV)/.installed $(wildcard olra/*.py olra/*/*.py olra/decks/*.sp olra/magic/*.tcl olra/*.toml sta/*.v sta/*.tcl tests/cases/*.gds tests/cases/routes.csv)
	$(OLRA) all
	touch $@

# two workers for CI's two cores; worksteal evens out the long ngspice tests (run PYT-1)
pytest: venv build/.flow
	$(PY) -m pytest -q -n 2 --dist worksteal

# the four configurations two at a time for CI's two cores, the longest first; -O keeps each
# run's lines together
signoff: build/.flow
	$(MAKE) --no-print-directory -j2 -O signoff-wires signoff-cells-rc signoff-cells-c signoff-plain

signoff-cells-rc signoff-cells-c: signoff-cells-%:
	signoff run signoff/cells.toml -D variant=$*

signoff-plain:
	signoff run signoff/plain.toml

signoff-wires:
	signoff run signoff/wires.toml

# the report reads signoff's reports, so it comes last
test: pytest signoff
	$(OLRA) report

# The committed index grids (olra/grids.toml): every arc of the default cells refined from the
# kit's 7 x 7 on this machine's extractions (architecture section 4.4). Then `make samples`.
refine: venv
	$(OLRA) extract
	$(OLRA) refine

# The committed Liberty samples (lib/<variant>/olra_tt.lib), refreshed from a build; signoff's
# [[rebuilt]] compares them with the next build.
samples: build/.flow
	for v in rc c plain; do mkdir -p lib/$$v && cp build/lib/$$v/olra_tt.lib lib/$$v/olra_tt.lib; done

# The release: every cell of olra/sample.toml's two sets at tt, built under build/release/ and
# judged by signoff/release/, with t_int and L_d of every cell on all six layers for every
# delivered pair (build/release/report/intrinsic.csv and drive.csv), the Resizer's lengths beside
# L_s at its input slews (peers.csv), and the Yosys mapping of each release Liberty. CI builds
# only its sample (make test).
RELEASE       := $(OLRA) --build build/release
RELEASE_CELLS := inv_1 clkbuf_4 buf_8 nand3_2 mux2i_1 a22oi_1 nor2_1 and2_2
RELEASE_ARGS  := $(foreach cell,$(RELEASE_CELLS),--cell $(cell))

release: venv
	$(RELEASE) extract $(RELEASE_ARGS)
	$(RELEASE) characterise $(RELEASE_ARGS)
	$(RELEASE) liberty $(RELEASE_ARGS)
	$(RELEASE) compare $(RELEASE_ARGS)
	$(RELEASE) extract --routes
	$(RELEASE) layers
	$(RELEASE) resizer
	$(RELEASE) drive $(RELEASE_ARGS) --variant rc c plain
	$(RELEASE) reach
	$(RELEASE) peers
	signoff run signoff/release/cells.toml -D variant=rc --out build/release/signoff/cells-release-rc
	signoff run signoff/release/cells.toml -D variant=c --out build/release/signoff/cells-release-c
	signoff run signoff/release/plain.toml --out build/release/signoff/plain-release
	$(PY) tests/test_left_out.py release
	$(PY) tests/test_yosys_map.py release
	$(RELEASE) report --set release

# The committed release samples (lib/release/<variant>/olra_tt.lib) and drive report
# (reports/drive_release.csv), reach report (reports/reach_release.csv), split-even table
# (reports/split_even_release.csv) and peer report (reports/peers_release.csv), from the last
# make release.
release-samples:
	for v in rc c plain; do mkdir -p lib/release/$$v && cp build/release/lib/$$v/olra_tt.lib lib/release/$$v/olra_tt.lib; done
	cp build/release/report/drive.csv reports/drive_release.csv
	cp build/release/report/reach.csv reports/reach_release.csv
	cp build/release/report/split_even.csv reports/split_even_release.csv
	cp build/release/report/peers.csv reports/peers_release.csv

# The greatest lengths of pi1 and elmore (reports/wires_greatest.csv), from the study on a
# build's layer fit; olra/wires_scope.toml must then carry the same lengths, and `make routes`
# redraws set L.
study: build/.flow
	$(OLRA) wires --study
	cp build/report/wires_greatest.csv reports/wires_greatest.csv

# Which class of extracted R slows nand3_2 rc (reports/rclass_*.csv): each class shorted in a
# copy of the Magic tech file, cell_fall at tt on the committed rc grids.
rclass: build/.flow
	$(OLRA) rclass --cell nand3_2
	cp build/report/rclass_nand3_2.csv build/report/rclass_r_nand3_2.csv reports/

# The test routes (tests/cases/<layer>_<length>um.gds and routes.csv), written by the generator;
# pytest regenerates them into a temporary folder and compares bytes.
routes: venv
	$(OLRA) routes

clean:
	rm -rf build
