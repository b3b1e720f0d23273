# OLRA summary

Short report of what has been run. Every figure names the run that made it. Runs were made on
an 8-core machine of the project's kind (sky130A, ngspice-45, Magic 8.3.629, OpenSTA 3.1.0,
signoff 1.6c).

## Runs

- **CI-1**: `bash .ci/run` on a clean clone of commit 33e248d, with an empty HOME. Exit 0. It took
  6 min 56 s wall, 11 min 40 s CPU. Parts: pytest 245 passed in 192 s; `olra all`; three signoff
  runs (no shared folder beside that clone, so signoff's `lock` check said N/A).
- **CI-4**: `bash .ci/run` on a clean clone of commit 5f77284 beside the shared folder, empty
  HOME, pinned to 2 cores (`taskset -c 0,1`). Exit 0 in 9 min 21 s wall, 12 min 0 s CPU: 16 % of
  the 60-minute CI budget. pytest 426 passed in 201 s. Cell verdicts as in CI-1; the new
  configuration `signoff/wires.toml` ended SIGNOFF PASS (spec 12 of 12, faults 3 of 3, 12 s).
- **S-1**: `olra wires --study` at commit 539ff58 on the build of that tree (6 workers, 5 min 31 s
  wall, 30 min 37 s CPU). It runs both drivers on every layer at 21 lengths from 10 to 10240 um,
  with the fitted wire as reference. The greatest lengths of `olra/wires_scope.toml` are its
  result (the rule is in that file). An identical run from the working tree just before the
  commit gave the same lengths. That earlier run is where they were first read.
- **CI-5**: `bash .ci/run` on a clean clone of commit 539ff58 beside the shared folder, empty
  HOME, pinned to 2 cores. No step failed, in 22 min 47 s wall and 36 min 0 s CPU. That is 38 %
  of the 60-minute CI budget. pytest 532 passed in 193 s. The cell verdicts were as in CI-1.
  `signoff/wires.toml` ended SIGNOFF PASS, with spec 36 of 36 and faults 4 of 4 in 398 s.
- **REF-1**: `olra refine` (the default cells inv_1 and nand3_2; rc, c and plain at tt) on the
  build of the working tree just before commit 125401d, 6 jobs on 8 cores: 9 min 19 s wall,
  30 min 38 s CPU. Its grids were committed at 125401d, and `.ci/run` on a clean clone of that
  commit failed at `olra characterise`: every rc and c grid's netlist digest differed. Magic had
  written the same C elements in another order, and `extresist` prints some rnode C a unit apart
  in the sixth digit from run to run (46.1663 against 46.1662 aF on nand3_2's Y, seen in four
  extractions in a row). OLRA now writes C in a fixed order and digests the netlist's topology,
  with each net's R and C compared within 1e-4 (doc/method.md, Characterisation and index
  grids).
- **REF-2**: `olra extract` then `olra refine`, as REF-1, on the tree of commit 895e378: 8 min
  23 s wall, 28 min 8 s CPU on 6 jobs. It wrote the committed `olra/grids.toml`. Every grid and
  every figure of "Index grids" below equals REF-1's to the printed digit.
- **B-2**: on the build of REF-2, `olra characterise`, `olra liberty`, `olra compare` and
  `olra midpoints` on 8 cores (4 min 55 s wall, 14 min 56 s CPU), then the three cell signoff
  configurations and pytest (607 passed). Signoff and the Liberty samples are as in "Liberty at
  tt" below; the samples equalled the REF-1 build's byte for byte.
- **CI-7**: `bash .ci/run` on a clean clone of commit 3290774 beside the shared folder, empty
  HOME, pinned to 2 cores. Exit 0 in 30 min 56 s wall and 50 min 22 s CPU: 52 % of the
  60-minute CI budget, and 69 % of the 45 minutes that architecture section 10 keeps it under.
  `olra all` took 18 min 16 s of it, pytest 607 passed in 259 s. Verdicts as in B-2; wires
  SIGNOFF PASS with spec 36 of 36 and faults 4 of 4 in 440 s. Kit medians, the midpoint
  sample and the Liberty samples equal B-2's.
- **S-2**: `olra wires --study` on the build of `make run` from the working tree just before
  commit 1354e54 (8 cores, 7 min 31 s wall, 34 min 44 s CPU, the last minutes beside that build's
  own `olra wires`). Same drivers, edges and 21 lengths as S-1. It wrote
  `build/report/wires_greatest.csv`, committed as `reports/wires_greatest.csv`, whose
  `greatest_um` column `olra/wires_scope.toml` now carries.
- **W-2**: on the same build with set L redrawn for S-2's lengths, `olra extract --routes`,
  `olra layers`, `olra reduce` and `olra wires` (8 cores, 3 min 25 s wall, 15 min 12 s CPU).
  `signoff run signoff/wires.toml` on it ended SIGNOFF PASS, with spec 48 of 48 and faults 4 of
  4 in 165 s.
- **STA-1**: OpenSTA on `sta/stage.v` with `sta/stage.tcl`'s constraints plus
  `set_delay_calculator`, on the li1 320 um pi1, pi3 and 80 um elmore SPEF of the `make run`
  build before S-2 (rc tt Liberty, inv_1 driver). It reads the receiver's input slew at u2/A.
- **CI-9**: `bash .ci/run` on a clean clone of commit d4956cd beside the shared folder, empty
  HOME, pinned to 2 cores. Exit 0 in 33 min 10 s wall and 52 min 22 s CPU: 55 % of the
  60-minute CI budget and 74 % of the 45 minutes that architecture section 10 keeps it under.
  pytest 624 passed in 283 s. cells-rc SIGNOFF OPEN (only nand3_2's row), cells-c and plain
  SIGNOFF PASS, wires SIGNOFF PASS with spec 48 of 48 and faults 4 of 4 in 503 s. Its wire
  figures equal W-2's to the printed digit.
- **RCLASS-1**: `make rclass` on the working tree just before commit 40c25d6, which added
  `olra/cells/rclass.py` (8 cores). Its build was stale, so it ran `olra all` first and then
  `olra rclass --cell nand3_2`: 11 min 32 s wall and 52 min 24 s CPU in all, of which the study
  took about 3 min 10 s (7 Magic runs of 5 s, then 8 ngspice sessions of 136 to 179 s on 8
  workers). The kit medians of its `olra compare` equal B-2's to the digit. A first run of the
  same study on the build before it gave the same table.
- **REF-3**: `olra refine --cell clkbuf_4 --cell buf_8 --cell mux2i_1 --cell a22oi_1` (rc, c and
  plain at tt) on the extraction of the working tree after commit 949fae5, 12 jobs on 6 workers
  (cores 2 to 7): 26 min 38 s wall, 1 h 49 min 54 s CPU. It added the four cells' grids to
  `olra/grids.toml`.
- **REL-1**: `make release` on the same tree (six cells, rc, c and plain at tt, under
  build/release/; 18 jobs on 6 workers): 10 min 36 s wall and 47 min 10 s CPU to `olra compare`.
  The release's signoff runs were then made again with the release samples committed and
  nand3_2's release row listed: cells-release-rc SIGNOFF OPEN (only that row), cells-release-c
  and plain-release SIGNOFF PASS, about 7.5 s each. The left-out check of `make release` passed.
- **CI-13**: `bash .ci/run` on a clean clone of commit b094aaf beside the shared folder, empty
  HOME, pinned to 2 cores. It failed at its first signoff run after 26 min 23 s: cells-rc's
  `rebuilt` found two entries of buf_8 rc more than 1 % from the committed sample,
  rise_power 0.04862 against 0.05096 pJ and fall_power 0.07327 against 0.07252 pJ (5 pF, fast
  input). Before that, `olra all` printed its steps (characterise 754 s on 2 workers, midpoints
  180 s, wires 313 s) and pytest passed 734 tests in 224 s. The two builds' buf_8 netlists differ
  only in C a unit apart in the sixth digit. The fix is in "Internal power at large loads" below.
- **PWR-1**: buf_8 rc characterised on b094aaf's extraction and on CI-13's, in two ways. With the
  load's charge measured and the old sizing, rise_power still differed by up to 1.44 % between
  them. With the drive-scaled sizing as well it differed by 0.19 %, and every delay, slew and
  fall_power was equal to the printed digit. The new sizing moved buf_8's delays by up to 1.80 %
  from the old (the output fall at 5 pF), where the old maximum step was 345 ps.
- **REL-3**: the release's cell steps on the deck of the internal-power fix (PWR-1; 8 workers, 6
  min 56 s), then its three signoff runs: cells-release-rc SIGNOFF OPEN (only nand3_2's row),
  cells-release-c and plain-release SIGNOFF PASS; the left-out check passed. Its Liberty is
  committed under `lib/release/`.
- **CI-14**: `bash .ci/run` on a clean clone of commit 9b1b331 beside the shared folder, empty
  HOME, pinned to 2 cores. Exit 0 in 35 min 17 s wall and 58 min 54 s CPU: 59 % of the
  60-minute CI budget and 78 % of the 45 minutes. `olra all` took 1374 s (characterise 747 s on
  2 workers, midpoints 165 s, wires 399 s), pytest 745 passed in 251 s. cells-rc SIGNOFF OPEN
  (only nand3_2's row), cells-c and plain SIGNOFF PASS with `rebuilt` holding on a fresh
  extraction, wires SIGNOFF PASS with spec 48 of 48 and faults 4 of 4 in 417 s.
- **STUDY-1**: the case-1 study of the second review of the plan (pi1 and elmore on long li1).
  It used its own decks, outside the repository, with kit techlef r and c and the kit's plain
  netlists. doc/design_review.rst gives the set-up and the figures.

- **CHAIN-1**: probes of the chain deck on the build of c3cd87b's flow, before issue 17's commit
  (8 cores). The first chain run took one side state a pin, the slowest on the mean of rise and
  fall, and gave mux2i_1 (rc) an A0 fall 28.8 % slower in its Liberty than in the chain, because
  the Liberty takes that fall from the other A1 state. buf_8 (rc) with no wire and with 2000 um of
  met2, at 400, 200, 100 and 50 steps a weak-guess delay, gave t_int rise 76.871, 76.895, 76.983
  and 77.305 ps and t_w rise 164.631, 164.644, 164.698 and 164.903 ps, in 5.6, 4.5, 2.3 and 1.6 s
  a wire point. buf_8 (rc) with 10 mm of met5 gave 874.878 ps and 82.331 ps at windows of 10 and
  of 4 delays, in 14.6 and 5.7 s. A straight ramp of 45.2 ps table slew into a c-extracted
  nand3_2 (pin C) loaded by the next nand3_2 gave 77.5 ps on the rise, and 79.2 ps with a
  4.74 fF capacitor as load. The ramp of 62.4 ps gave 69.6 and 73.2 ps on the fall.
- **CHAIN-2**: the chain step of `olra all` (olra/sample.toml's fifteen chain sessions, t_int on
  rc, c and plain and L_d of inv_1 and buf_8 on six layers in rc) on the same build at the
  working tree of issue 17, after `olra liberty` and `olra compare` with the new delivered list,
  before the chain's window held the cell's own settling. 8 workers, 4 min 46 s wall, with a
  review's ngspice runs and pytest on the same machine; buf_8's session took 282.5 s.
- **CHAIN-3**: the same step with the code of issue 17's commit, whose window also holds
  ln(500) Elmore delays through the cell's own drive. 6 workers on 6 cores beside CI-17, 2 min
  38 s wall and 291 s of ngspice CPU; buf_8's session took 155.2 s for 79 transients. Every
  t_int, L_d and intrinsic figure printed here equals CHAIN-2's to the digits shown.
- **CI-17**: `bash .ci/run` on a clean clone of commit 0e558c3 beside the shared folder, empty
  HOME, pinned to 2 cores while the release (REL-4) ran on the machine's other 6 cores. Exit 0
  in 48 min 49 s wall. The release slowed it: characterise took 1114 s against CI-14's 747 s,
  and the planted faults 571 s against 417 s. The chain step of `olra all` took 170 s, and
  pytest 847 passed in 297 s. cells-rc, cells-c and plain SIGNOFF OPEN (only their left-out
  cells' rows) with spec 2 of 2 each; wires SIGNOFF PASS with spec 48 of 48 and faults 4 of 4.
- **REL-4**: `make release` on the tree of commit 0e558c3, 6 workers pinned to 6 cores beside
  CI-17. Its cell steps, route extraction and layer fit ran, and its drive step stopped after
  24 min 34 s: the chains of mux2i_1 (S) and a22oi_1 (A2), in every variant, stood 0.4 to 0.9 %
  short of vdd at a window's end on long wires. With the window's settling floor of the next
  commit, `olra --build build/release drive` on all six cells in rc, c and plain took 48 min
  58 s wall and 13147 s of ngspice CPU (each a22oi_1 session about 48 min, twelve chains in its
  deck). a22oi_1 then left the three Liberties for intrinsic_self, and `olra liberty`,
  `olra compare`, the three release configurations and `tests/test_left_out.py release` ran on
  that build: cells-release-rc, cells-release-c and plain-release SIGNOFF OPEN (only their
  left-out cells' rows), spec 2 of 2, 2 of 2 and 1 of 1 (the plain kit row is a stretch row).
- **CI-18**: `bash .ci/run` on a clean clone of commit 05d86f6 beside the shared folder, empty
  HOME, pinned to 2 cores, with nothing else running. Exit 0 in 41 min 26 s wall, 92 % of the
  45 minutes. `olra all` took 1706 s (characterise 858 s, midpoints 149 s, wires 418 s, the chain
  step 216 s), and pytest 853 passed in 322 s. cells-rc, cells-c and plain SIGNOFF OPEN (only
  their left-out cells' rows) with spec 2 of 2, 2 of 2 and 1 of 1; wires SIGNOFF PASS with spec
  48 of 48 and faults 4 of 4 in 388 s. olra/sample.toml took every CI cost from this run until
  CHAIN-4. The characterisation used 16 % more CPU a transient than in CI-14 (743 s against
  638 s over 2 workers).
- **CHAIN-4**: the chain step of `olra all` (the fifteen chain sessions of olra/sample.toml) with
  the code of issue 25, whose session adds one transient, t_ramp, after the no-wire point, on a
  build of `make run` at that tree (extraction to the wire check unchanged). 8 workers on the
  machine's 8 cores, the release (REL-5) starting on 6 of them for its last 100 s. 3 min 24 s
  wall and 446 s of ngspice CPU against CI-18's 395 s for the same sessions; buf_8's session
  took 202.6 s for 80 transients. Every t_int and L_d that the step prints equals CHAIN-3's;
  plain nand3_2's intrinsic_self moved from 10.09 to 10.08 % (10.0849 % now). Each t_ramp
  point's measured input slew lay within 1 % of the chain's. olra/sample.toml
  takes the chain sessions' costs from this run.
- **REL-5**: `make release` on the working tree whose olra/ became commit 7ffc58b, 6 workers
  on 6 cores beside CHAIN-4 and CI-19. 1 h 7 min wall; in the drive step each a22oi_1 session
  took 35 to 54 min. Every L_d, t_int and stage delay lies within 0.001 % of REL-4's
  (`reports/drive_release.csv`), and the c and plain Liberties equal the committed release
  samples byte for byte (rc differs in the seventh digit of three entries). cells-release-rc,
  cells-release-c and plain-release SIGNOFF OPEN (only their left-out cells' rows), spec 2 of 2,
  2 of 2 and 1 of 1. `tests/test_left_out.py release` then failed only because the release rows
  did not yet state the split of their figures; with the rows of the next commit it passes.
- **CI-19**: `bash .ci/run` on a clean clone of commit 7ffc58b beside the shared folder, empty
  HOME, pinned to 2 cores while the release (REL-5) ran on the machine's other 6 cores. Exit 0 in
  56 min 19 s wall; the release slowed it (characterise 1275 s against CI-18's 858 s, the wire
  check with its planted faults 514 s against 388 s). The chain step took 266 s, and pytest 896
  passed in 414 s. cells-rc, cells-c and plain SIGNOFF OPEN (only their left-out cells' rows)
  with spec 2 of 2, 2 of 2 and 1 of 1; wires SIGNOFF PASS with spec 48 of 48 and faults 4 of 4.
- **TWO-1**: nor2_1 and and2_2 through `olra extract`, `olra refine` (rc, c, plain at tt; every
  grid holds after at most 2 rounds), `olra characterise`, `olra liberty`, `olra compare` and
  `olra intrinsic` on the build of CHAIN-4, 6 workers, while the machine ran 1.3 times CI-18's
  CPU a transient on buf_8 c (1.147 s against 0.859 s). olra/sample.toml takes the two cells'
  session and chain costs from this run, and buf_8 rc's chain session without layers (2
  transients, 17.2 s).
- **ABC-1**: Yosys 0.69's `abc -liberty` with `+strash;map` on the test design
  (`tests/cases/yosys/olra_map.v`) and a copy of the plain Liberty of CHAIN-4 (inv_1, clkbuf_4,
  buf_8 and mux2i_1 without its S->Y arc): ABC stopped on its assertion that a gate's delay is
  positive. On the same copy without mux2i_1 it stopped on "Library with only 2 cell classes
  cannot be used."
- **MAP-1**: the mapping of `tests/test_yosys_map.py` by hand on the Liberties of TWO-1 (inv_1,
  clkbuf_4, buf_8 and and2_2 in each of rc, c and plain): each maps the test design to 9
  and2_2 and 11 inv_1, chip area 108.85 um^2, and OpenSTA 3.1.0 times it with no warning, the
  longest path 0.59 ns (rc), 0.57 ns (c) and 0.42 ns (plain) against a 10 ns clock.
- **REL-6**: the release steps for the two new cells on REL-5's build (`olra --build
  build/release` extract, characterise for nor2_1 and and2_2; liberty and compare for all eight
  cells; drive for the two cells in rc, c and plain on six layers), 6 workers, 15 min wall.
  `tests/test_left_out.py release` passes with the release rows of nor2_1.
- **CI-21**: `bash .ci/run` on a clean clone of the two-input cells' tree (branch commit d5603bc,
  not on main), empty HOME, pinned to 2 cores with nothing else heavy running. Exit 0 in 48 min
  53 s wall, past the 45 minutes: characterise 1087 s (1004 s of CPU over 2 workers), midpoints
  258 s (149 s in CI-18), wires 438 s, the chain step 171 s, pytest 907 passed in 411 s, the
  signoff runs and set-up 486 s. cells-rc, cells-c and plain SIGNOFF OPEN (only their left-out
  cells' rows), wires SIGNOFF PASS. olra/sample.toml takes every CI cost from this run, and
  projects 48.89 min.
- **PYT-1**: `pytest -q -n 2 --dist worksteal` in the work tree of the two-input cells with
  that tree's CI build, pinned to 2 cores with nothing else heavy on them. 909 passed and
  `test_committed_list_fits_the_budget` failed (the list then projected 48.89 min), in 247 s.
  With `--dist loadfile` the same took 295 s, because tests/test_sessions.py (about 200 s)
  started late and ran alone. In one worker it took 441 s.
- **FLT-1**: `signoff run signoff/wires.toml --only faults` in the same tree, pinned to 2 cores,
  with `pi_c_far` rebuilding met2's wire sessions only and the step-delay invariant in the
  sessions' pool. The four faults each failed their row (pi_c_far: wires_pi1_met2 at 9.6858 %)
  in 146 s, signoff running them two at a time. pi_c_far's build took 119 s: buf_8's met2
  session (110.5 s) on one worker, inv_1's (27.3 s) and the invariant (56.5 s) on the other.
  With the invariant run after the sessions the faults took 189 s.
- **FLT-2**: as FLT-1 with the report of `olra wires --layer met2` holding met2 alone (review
  E6), pinned to 2 cores that a helper's tests shared. The four faults each failed their row,
  pi_c_far on wires_pi1_met2 with signoff simulating that row alone, in 180 s.
- **CI-22**: `bash .ci/run` on a clean clone of commit 86c2f13, pinned to 2 cores. Stopped
  after 16 minutes, in its characterisation: other runs shared the machine (LX-1, FLT-2 and unit
  tests), and its sessions ran 20 to 30 % slower than CI-21's, so it could not confirm the
  projection. No figure is taken from it.
- **CI-23**: `bash .ci/run` on a clean clone of commit 4e04802, empty HOME, pinned to 2 cores.
  Exit 0 in 44 min 53 s (2693 s). During its first 20 minutes LX-2 ran on one other core and a
  helper ran single tests on another. `olra all` took 2212 s: characterise 1286 s (the sessions'
  wall times over 2 workers come to 1199 s), midpoints 218 s, wires 433 s (the step-delay
  invariant ran last, alone, 51 s), the chain step 193 s. pytest 915 passed in 260 s in two
  workers. cells-rc, cells-c and plain SIGNOFF OPEN (only their left-out cells' rows), wires
  SIGNOFF PASS with its four faults in 143 s.
- **CI-24**: `bash .ci/run` on a clean clone of commit dd9cc25 (the crossover and split-even
  lengths), empty HOME, pinned to 2 cores with nothing else heavy running. Exit 0 in 36 min 42 s
  (2202 s). characterise 883 s, its sessions' wall times over 2 workers 881 s (heaviest first:
  2 s of overrun, where CI-21 had 83 s), midpoints 224 s, wires 447 s, the chain step 184 s
  (inv_1 rc's session, 326 transients, 87.8 s). pytest 995 passed in 209 s in two workers. The
  four signoff configurations ran two at a time: cells-rc, cells-c and plain SIGNOFF OPEN (only
  their left-out cells' rows), wires SIGNOFF PASS with its four faults in 138 s.
- **CI-25**: `bash .ci/run` on a clean clone of commit 6f5b374, empty HOME, pinned to 2 cores
  while REL-8 ran on the other 6. Exit 0 in 36 min 38 s (2198 s): characterise 1008 s,
  midpoints 223 s, wires 379 s, the chain step 154 s; pytest 999 passed in 190 s; cells-rc,
  cells-c and plain SIGNOFF OPEN (only their left-out cells' rows), wires SIGNOFF PASS.
- **LX-1**: the chain session of inv_1 (rc, tt) on all six layers with the code of the
  crossover and split-even lengths, on a build of the two-input cells' tree, pinned to one core
  while CI-22 ran on two others. 326 transients in 105.9 s wall and 102.9 s of ngspice CPU,
  where L_d alone took 80 transients (CI-21). Every L_d equals CI-21's to the micrometre. Each
  layer took 35 points of the chain (L_d 13, L_x 10, L_slew 11, with one shared) and 19 points
  of the ramp-fed stage (L_s), each search 7 or 8 midpoints after 2 or 3 doublings. olra/sample.toml
  takes the session's cost from this run. The own decks of `tests/test_chain_built.py` on this
  build gave, at met1's L_x, t_w 2208.05 against 2208.57 ps and the gate's delay 2206.65 against
  2206.58 ps; at met1's L_s, 1811.65 against 1809.13 ps for one stage and 904.83 against 904.63
  ps for a stage of L_s / 2; at met2's L_slew, a far-end rise of 1501.1 ps against the 1.5 ns
  limit (the fall 626.3 ps).
- **LX-2**: the chain session of mux2i_1 (rc, tt) on met2 with the lengths' second session (a
  deck of pin S's chains alone), pinned to one core while CI-23 ran on two others. L_d 2223.9 um,
  as in REL-5; L_x 14750, L_slew 798.5 and L_s 5336 um; 56 transients in 172.2 s wall.
- **LX-3**: as LX-1 with L_s searched on each edge, the slower edge's taken, and the search's
  resolution of 1e-3 on the ratio (the code of the landing commit). 316 transients, 85.1 s wall
  and 82.7 s of ngspice CPU on one core with nothing else heavy running. L_d and L_x as in LX-1;
  the rise edge gives L_s on every layer. A first attempt with the shorter edge's L_s and no
  resolution stopped on met5's fall (0.9999 at 13924 um, 0.9996 at 13962 um). olra/sample.toml
  takes the session's cost from this run.
- **REL-7**: `olra --build build/release drive` on the eight cells in rc, c and plain with the
  code of commit dd9cc25, 8 workers, stopped after 12 minutes: nand3_2's sessions in rc and
  plain had failed on L_s, whose ratio of the larger edge's delays fell from 0.9989 at 3128 um
  to 0.9986 at 3163 um on met2 (review F12). No figure is taken from it.
- **REL-8**: `olra --build build/release drive` on the eight cells in rc, c and plain with the
  code of commit 6f5b374, then `olra --build build/release reach`, 6 workers on 6 cores beside
  CI-25. 23 of 24 sessions passed in 37 min 42 s (a22oi_1 took 667 to 1098 s a session with its
  lengths on a deck of its slowest chains, where its L_d alone had taken 35 to 54 min in REL-5);
  buf_8 c stopped on a t_w check over every search's points (review F13). With that check
  narrowed to L_d's own points, buf_8 c ran again alone in 549 s, and drive.csv and reach.csv were
  written: 144 rows, 72 of them delivered (`reports/drive_release.csv`,
  `reports/reach_release.csv`, `reports/split_even_release.csv`). Every L_d and t_int equals
  REL-5's to the six digits the report keeps, the lengths' decks of the multi-chain cells
  included; those decks' no-wire points lay within 0.0053 % of the first decks' (plain mux2i_1
  the largest). The largest L_s bracket is 66.7 %, on a flagged row.
- **HIST-1**: a deck of mux2i_1 (c) with A0 low and A1 high, S rising and then falling after
  0.5, 1, 3 and 10 ns, 0.682 fF on Y and a ramp of 0.1745 ns table slew, beside a copy whose S
  starts high. The S-fall-to-Y-rise delay is 157.0, 158.5, 160.2 and 161.6 ps after the four
  holds, and 166.7 ps from the settled start: an inner node of the cell still moves 10 ns after
  S rises. The characterisation's session at that point gives 160.0 ps for the state.
- **PATH-1**: `olra path` on the rc build of the working tree before the commit that added it
  (the buffered met2 path), 20.5 s wall on one core. Then `signoff run signoff/wires.toml` on
  that build: SIGNOFF PASS, spec 49 of 49 with `path_met2` at 5.2281 %, faults 6 of 6 in 114 s,
  `path_half_wire_c` caught at 35.4584 % and `path_spef_r_kohm` at 14000.6 %. `pytest -n 2` on
  the path's two test files took 21.0 s wall on 2 cores. olra/sample.toml takes the path's
  three parts from this run. An earlier run of the same step with windows of five guessed path
  delays took 32.4 s and gave the same arrivals to the six digits the report keeps.
- **PATH-2**: the pi3 SPEF of PATH-1 with every R scaled by 0.5 and by 2, timed by
  `olra.path.time_path` with OLRA's rc Liberty and set against PATH-1's ngspice delays. R x 0.5
  reads 905.97 and 866.15 ps (-7.49 % rising, -11.58 % falling), R x 2 reads 1046.75 and
  1078.71 ps (+6.88 %, +10.12 %). A fault of R alone is a weak test of the path's 10 % bound
  (review G6).
- **LX-4**: the chain session of inv_1 (rc, tt) on six layers with L_s again at the Resizer's
  three pairs of input slews (0 and 0, 132.938 and 83.7096, 117.558 and 60.402 ps, from
  `build/report/resizer.csv`), with the code of the commit that added them, on one core beside
  a release run on three others. 570 transients, 103.85 s of ngspice CPU, 107.1 s wall. Its
  L_d, L_x and L_s at the table's 50 ps equal LX-3's. olra/sample.toml takes the session's
  cost from this run.
- **CHARLIB-1**: CharLib 1.0.0 from PyPI in a scratch venv outside the project (Python 3.11.7),
  on OLRA's rc netlist of inv_1 at tt, 2 input slews by 2 loads, one core. pip installed no
  PySpice, which charlib imports but does not declare. With PyPI's PySpice 1.5 the 9
  simulations ran in 13 min 22 s and the run stopped on `IndexError: prop_in_out` in
  `Harness.average_propagation_delay`: CharLib reads each `.meas` result back from the analysis
  by name, which only its authors' PySpice fork returns, and that fork is published as a git
  address only. With PySpice 1.4.3 it stopped at once on `AttributeError: lib` (no
  `Circuit.lib`), and with PySpice 1.5's ngspice subprocess runner on ngspice 45's `Note:` line
  (`NameError: Expected label Circuit instead of Note`). A local adapter outside the project,
  which read the `.meas` lines from ngspice's output, let the 2 x 2 run finish in 10 min 41 s,
  its transients growing from 29 s to 115 s over the run, with cell_rise within 1 % and the
  other tables within about 2 % of OLRA's at the same points. That adapter is not CharLib as
  published, so no figure of it stands as the peer's.
- **PEER-1**: the Resizer peer with the code of the commit that added it. On the release's
  build, `olra --build build/release resizer`, then `drive` of inv_1, clkbuf_4 and buf_8 in rc
  with the Resizer's input slews, then `peers`, 3 workers on 3 cores: 1750 s wall, buf_8's
  session 794 transients in 1738 s and clkbuf_4's 730 in 581 s. Its `peers.csv` is
  `reports/peers_release.csv`: 144 rows, 108 that ran, 54 of them headline rows. On the main
  build (CI's sample, 2 cores): `olra resizer` 6.3 s, `olra peers` 1.4 s, `olra report` 7.4 s,
  and `pytest -n 2` on the two new test files 4.3 s. olra/sample.toml takes those parts from
  this run. nand3_2, mux2i_1 and a22oi_1 stopped openroad with signal 11 in both builds.

- **FAN-1**: `olra fanout`, then `signoff run signoff/wires.toml --only spec`, on a build of
  `make run` at commit 192c39b, 8 workers on 8 cores (the flow took 19 min 5 s). The three
  fan-out rows failed: path_fanout_rc 22.1748 %, path_fanout_c 21.722 % and path_fanout_plain
  19.5375 %, each on the rising input's arrival at out1. The other 49 spec rows passed.
- **FAN-2**: the rc deck of FAN-1 at a maximum step of 0.25, 0.5, 1 and 2 ps, four runs at once
  on 8 cores. Between 1 ps and 0.25 ps no arrival moved by more than 0.05 %; the runs took 20.0
  and 41.4 s wall.

- **FAN-3**: `make build/.flow` (`olra all`) on the working tree whose olra/ became the commit
  that writes the pins' delay-threshold capacitances, pinned to 2 cores while REL-9 ran on the
  other 6: 44 min 51 s wall (characterise 1269 s, wires 601 s, fanout 79 s). Then the four
  signoff configurations on 2 cores: cells-rc, cells-c and plain SIGNOFF OPEN (liberty 16 of 19,
  every open row on `signoff/pending`; arcs 61 of 61 in each), wires SIGNOFF PASS (spec 52 of
  52, faults 6 of 6). intrinsic_self 3.7033 % (rc), 4.0975 % (c) and 4.3591 % (plain), as before
  the change. A first attempt without the floor at `capacitance` / 1.34 failed signoff's arcs
  in rc and c on clkbuf_4 A, whose fall_capacitance of 1.679 fF lay a factor of 1.376 under the
  whole-swing charge.
- **FAN-5**: `taskset -c 0,1 olra fanout` on a build of the working tree with the pins'
  delay-threshold capacitances, with nothing else heavy running: 42.9 s wall. `pytest -n 2 tests/test_fanout.py` took 3.0 s. olra/sample.toml takes
  the fan-out part from this run.
- **FAN-6**: the rc decks of the FO4 chain (2 ns window) and the fan-out chain (2.5 ns window)
  as `olra fanout` writes them (`olra.timing.fanout.deck`), at its 1 ps step and at 0.5 ps, one
  ngspice run a core on cores 0 and 1, in the worktree of FAN-7. Arrival at uend/A, 1 ps against
  0.5 ps: FO4 chain 589.079 / 589.231 ps (+0.026 %) rising and 613.382 / 613.485 ps (+0.017 %)
  falling, fan-out chain 1283.213 / 1282.908 ps (-0.024 %) and 1361.708 / 1361.750 ps
  (+0.003 %). The fan-out chain's deck took 32.8 s at 1 ps and 49.7 s at 0.5 ps.
- **FAN-7**: `taskset -c 0,1 python -m olra fanout` with the FO4 chain and the fan-out chain
  beside the fan-out path, on a worktree of 6d64897 whose build holds the Liberty of rc, c and
  plain, with nothing else of ours running: 58.7 s wall (nine ngspice and nine OpenSTA runs over
  2 workers), and `pytest -n 2 tests/test_fanout.py` 2.7 s. `python -m olra.bench fanout` read
  path_fanout 6.5530 % (rc), 6.0261 % (c) and 4.6441 % (plain), as FAN-3, path_fo4 11.6091,
  10.7695 and 10.9502 %, and path_chain 14.0400, 12.8751 and 10.0865 %. OpenSTA reads every
  chain early, from -8.4 to -14.0 %. olra/sample.toml takes the fan-out part from this run in
  place of FAN-5.
- **CAP-1**: the committed Liberty samples of 7dd528b (`lib/<variant>/olra_tt.lib`, the tables
  of run FAN-3) with the `rise_capacitance` and `fall_capacitance` of every input pin rewritten
  as the delay-threshold capacitance plus a share of the late charge (`capacitance` less it),
  shares 0.32 to 0.46 and 1, each timed by `sta/fanout.tcl` on the three netlists of
  `olra fanout` and set against the ngspice arrivals of FAN-7. A script outside the project, not
  committed. It took `capacitance` as the whole-swing figure of both edges, where the written
  Liberty takes each edge's own; the two moved no worst row by more than 0.1 point (CAP-2
  against CAP-1 at 0.44).
- **CAP-2**: `olra all` on the working tree of the commit that writes the share of 0.44, 8
  workers on 8 cores: 555 s wall. `python -m olra.bench fanout` read path_fanout 9.0578 %
  (rc), 9.0417 % (c) and 8.3299 % (plain), path_fo4 7.5365, 6.9763 and 7.4485 %, and
  path_chain 9.0965, 8.2035 and 7.0912 %. path_met2 -3.07 % rising and -5.82 % falling.
- **PATH-3**: the pi3 SPEF of FAN-3 with every R scaled by 0.5 and by 2, timed by
  `olra.timing.path_sta.time_path` with the rc Liberty of FAN-3 and set against FAN-3's ngspice
  delays. R x 0.5 reads 903.24 and 858.11 ps (-7.77 % rising, -12.40 % falling), R x 2 reads
  1042.77 and 1062.14 ps (+6.48 %, +8.43 %).

- **REL-9**: `make release` on the working tree of FAN-3, 6 workers pinned to 6 cores beside
  FAN-3: 1 h 11 min 23 s wall up to its first signoff run, which failed `rebuilt` against the
  release samples of 192c39b. After `make release-samples` the three release configurations
  ended SIGNOFF OPEN (only their left-out cells' rows; arcs 61 of 61 in each),
  `tests/test_left_out.py release` and `tests/test_yosys_map.py release` passed, and
  `olra --build build/release report --set release` wrote its report. Every L_d, t_int, L_x
  and L_s equals REL-8's to the six digits the reports keep. The Resizer with OLRA's Liberty
  took target slews of 111.219 and 51.010 ps after `rsz::find_max_wire_length` (117.558 and
  60.402 ps before the change), and its lengths moved by 0 to -8.0 %. The kit's and
  setRC.tcl's rows are unchanged.
- **REL-10**: `make release` on the working tree of CAP-2, 6 workers pinned to 6 cores beside
  CAP-2's signoff runs: 28 min 41 s wall up to its first signoff run, which failed `rebuilt`
  against the release samples of 7dd528b on the pins' capacitances alone. After
  `make release-samples` the three release configurations ended SIGNOFF OPEN (only their
  left-out cells' rows; arcs 61 of 61 in each), `tests/test_left_out.py release` and
  `tests/test_yosys_map.py release` passed, and `olra --build build/release report --set
  release` wrote its report. The tables equal REL-9's but for seventh digits of Magic's noise,
  and `intrinsic_self` and `intrinsic_kit` of the three release configurations equal CI's. The
  Resizer with OLRA's Liberty took target slews of 114.009 and 55.143 ps after
  `rsz::find_max_wire_length`, and every headline row after it lies within 0.3 % of OLRA's L_s
  on metal.

## Liberty at tt (B-2, on the refined grids)

| configuration | verdict | kit median (signoff `reference`) | worst arc item of signoff `arcs` |
|---|---|---|---|
| `cells.toml -D variant=rc` | SIGNOFF OPEN: nand3_2 left out | 9.383 % (inv_1 only) | -1.53 %: inv_1 A->Y fall_transition, between points, 39.75 ps against 40.37 ps |
| `cells.toml -D variant=c` | SIGNOFF PASS | 5.538 % | -2.10 %: nand3_2 A->Y fall, between points, 445.24 ps against 454.78 ps |
| `plain.toml` | SIGNOFF PASS | 8.561 % (bound 25 %) | +3.43 % (0.14 ps): inv_1 A->Y fall at a grid point, 4.13 ps against 4.00 ps |

On the kit's 7 x 7 grid (CI-1) the medians were 9.175 % (rc,
inv_1 only), 5.426 % (c) and 9.479 % (plain), and the worst arc items 2.61 %, 3.71 % and 4.45 %,
the last two between points. Each configuration took about 7 s wall in CI-1; the `arcs` check
took 3.4 s (rc), 5.1 s (c) and 5.0 s (plain), and the `reference` check 3 to 4 s.

## Kit median by cell (`olra compare`)

These figures are OLRA's own comparison with the kit's tt tables. It takes the median |error| of
every entry of cell_rise, cell_fall, rise_transition and fall_transition, with the kit's table
interpolated at OLRA's index points. Its all-cell figures equal signoff's. The refined grids
(B-2) hold more points at slow inputs and small loads than the kit's 7 x 7 (CI-1), so the
medians moved:

| variant | inv_1 B-2 | nand3_2 B-2 | both B-2 | inv_1 CI-1 | nand3_2 CI-1 | both CI-1 |
|---|---|---|---|---|---|---|
| rc | 9.383 % | 10.888 % | 10.598 % | 9.175 % | 11.309 % | 11.164 % |
| c | 8.834 % | 5.229 % | 5.538 % | 8.651 % | 5.286 % | 5.426 % |
| plain | 11.304 % | 7.784 % | 8.561 % | 12.865 % | 8.866 % | 9.479 % |

- **rc misses the 10 % median:** nand3_2 misses it on its own (10.888 % in B-2, 11.309 % in
  CI-1). It is left out of the rc tt Liberty and stands on `signoff/pending`.
- **Where the rc error sits (CI-1):** in rc, nand3_2's falls lie 12 to 15 % slower than the
  kit's, set by the licon contacts of its pull-down stack (RCLASS-1, next section). inv_1's
  cell_rise lies 27 % slower in rc and 26 % slower in c, while its cell_fall lies
  within 3 to 4 %.
- **Magic's C fix:** the rc variant takes each net's C from Magic's `.ext`, because Magic's
  `extresist` counts a net's coupling C a second time, to ground. With the fix, the C of every net
  of inv_1 and nand3_2 in rc lies within 0.7 % of c. This figure comes from one run of
  `extract_cell` on all six cells and both variants, read back with `read_netlist`, before
  CI-1. tests/test_extract.py checks the same for inv_1.

## Why nand3_2 rc is slow on falls (RCLASS-1)

The pull-down of nand3_2 is three series nfets with two fingers each (A at Y, C at VGND). The
layout places the B pair and the C pair on two separate diffusion islands, so their shared node
a_277_47 is joined by a li1 strap with one licon cut at each end. Every fall current passes
through 2 x 185 ohm of contacts and 64.5 ohm of li1 (1.36 um by 0.27 um at 12.8 ohm/sq), 434 ohm
in all. Between A and B (a_27_47) one finger pair shares diffusion, and the other reaches it
through li1 and two more contacts (273 and 331 ohm). rc differs from c only by this R network.

To find which R does it, we extracted nand3_2 again with copies of Magic's sky130A tech file in
which one class of resistance is zero, so each copy is the rc netlist with that class shorted.
Every copy, and the c netlist, was characterised at tt on the committed rc grids of A, B and C.
A class's share at a point is (d_rc - d_class) / (d_rc - d_c) of cell_fall. The table gives the
median over the 193 points (81 of A, 56 each of B and C), the median distance from c, and the
median |error| of cell_fall against the kit's tt tables.

| class shorted | Magic tech value (typical) | kit's typical parasitics | share A, B, C | share, all | cell_fall over c | cell_fall against the kit |
|---|---|---|---|---|---|---|
| none (rc as extracted) | | | 0, 0, 0 % | 0 % | +14.37 % | 11.65 % |
| contacts to diffusion | ndc 185 ohm, pdc 585 ohm a cut | rcn 182, rcp 600 | 71.7, 75.6, 70.5 % | 72.9 % | +4.07 % | 1.39 % |
| li1 | 12.8 ohm/sq | rl1 12.2 | 13.9, 13.4, 13.4 % | 13.7 % | +12.31 % | 9.75 % |
| diffusion | ndiff 120, pdiff 197 ohm/sq | rdn 120, rdp 197 | 9.2, 7.6, 8.9 % | 9.0 % | +13.03 % | 10.50 % |
| poly and its contacts | 48.2 ohm/sq, pc 152 ohm a cut | rp1 48.2, rcp1 145.28 | 3.3, 2.8, 8.1 % | 3.6 % | +13.67 % | 11.28 % |
| mcon and metal | mcon 9.3 ohm, met1 0.125 ohm/sq | rcl1 9.3, rm1 0.125 | 0, 0, 0 % | 0 % | +14.37 % | 11.65 % |
| every class | | | 100.0, 99.8, 99.7 % | 100.0 % | +0.01 % | 3.28 % |
| c netlist | | | | | 0 | 3.31 % |

The shares add to 99.2 %, so the classes act almost independently. Two checks are built into
the study and held: the copy with no value changed gives the rc netlist's own R and C for every
net, and the copy with every class zero has no R left and comes within 1 % of c (0.01 %). By
hand, the stack strap of the copy without contact R is 1.36 / 0.27 x 12.8 = 64.47 ohm, and the
contacts add exactly 2 x 185 ohm to it (`tests/test_rclass.py`, real Magic).

No R is counted twice. The device models are BSIM4 with `rdsmod = 0`, so `rdsw` (65.968 ohm um
for `nfet_01v8`, 531.92 ohm um for `pfet_01v8_hvt`, `wr = 1`) is the channel's own bias-dependent
source and drain resistance inside the current equation. The only diffusion R a model adds
outside the channel is `rsh` x `nrd` (or `nrs`), and `rsh` is 1 ohm/sq while neither Magic's
netlist nor the kit's plain netlist sets `nrd` or `nrs` (both default to 0). Magic's diffusion
pieces run from the gate edge to the contact, and its values are those of the typical corner
its tech file names (trtc.cor), within 5 % of the kit's own typical parasitic parameters. Every R is
physical. nand3_2 therefore stays out of the rc tt Liberty, and its `signoff/pending` row states
the cause. The kit's tt falls are matched by a netlist without these contacts (1.39 %) or
without any R (3.31 %), and not by the layout's own R (11.65 %).

## Six cells (REF-3, REL-1, REL-3)

clkbuf_4, buf_8, mux2i_1 and a22oi_1 go through the same method as the first two cells. The
buffers are positive_unate two-stage cells, and buf_8's kit grid reaches 5 pF. mux2i_1's S->Y is
non_unate, so each edge of Y is taken from the slower of its two data states. a22oi_1 has three
side states for each of its four inputs, and the slowest is written at each point. Every cell
extracts with the kit's device count and ports, in rc and in c.

Kit median of delays and slews by cell (`olra compare` on the six cells in REL-3; REL-1, before
the internal-power fix, was within 0.075 point of these):

| cell | rc | c | plain |
|---|---|---|---|
| inv_1 | 9.383 % | 8.834 % | 11.304 % |
| clkbuf_4 | 3.530 % | 5.611 % | 13.621 % |
| buf_8 | 5.199 % | 9.114 % | 14.796 % |
| nand3_2 | 10.888 % (left out) | 5.221 % | 7.788 % |
| mux2i_1 | 6.844 % | 4.918 % | 8.249 % (S->Y left out) |
| a22oi_1 (release) | 8.292 % | 3.345 % | 9.761 % |
| all, six | 7.889 % | 5.043 % | 10.581 % |

The bound is 10 % for rc and c and 25 % for plain. Note that the plain buffers run faster than
the kit's tables (buf_8 cell_rise -16.8 % at the median), and the extracted ones come close.

Index grids of REF-3 (midpoints judged at 5 % or 2 ps after the refinement's aim of 4 % or 1.6 ps):

| cell | points added rc, c, plain | worst midpoint after, rc | c | plain |
|---|---|---|---|---|
| clkbuf_4 | 0, 0, 0 | -3.24 % cell_rise | -3.27 % cell_rise | -3.69 % cell_rise |
| buf_8 | 4, 6, 11 | -3.92 % cell_rise | -3.96 % cell_rise | -3.28 % cell_rise |
| mux2i_1 | 2, 2, 15 | -3.85 % cell_fall (A0) | -3.91 % cell_fall (A0) | +20.20 % fall_transition (S), misses |
| a22oi_1 | 4, 4, 8 | -3.92 % cell_fall (A2) | -3.93 % cell_fall (A2) | -4.11 % cell_fall (B1) |

Plain mux2i_1 S->Y still misses after 3 rounds, at 12 x 13 points: its fall_transition at
1.394 ns and 47.1 fF is 423.4 ps in the table and 352.2 ps in ngspice. The written fall at each
point is that of the slower data state, and the two states' delays cross near there, so the
transition table steps from one state's value to the other's. The arc is left out of the plain
Liberty (`olra/delivered.toml`, `left_out_arcs`) and stands on `signoff/pending`.

Signoff's `arcs` check re-simulated every new arc and passed all of them: 111 items in rc
(nand3_2 left out), 142 in c and 134 in plain in REL-1 and again in REL-3. The
`rebuilt` samples are `lib/<variant>/olra_tt.lib` (CI's build) and
`lib/release/<variant>/olra_tt.lib` (the release's). Each holds the four delivered cells,
inv_1, clkbuf_4, buf_8 and and2_2.

Characterisation cost of a22oi_1 at tt before the internal-power fix (REL-1): 2109 transients
and 998 s of ngspice CPU in its three variants, 8.3 min on 2 workers. It is built in the release
only.

Measured on 2 workers pinned to 2 cores: `olra characterise` of CI's set took 747 s in CI-14 (754
s in CI-13, before the internal-power fix). `olra/sample.toml` then held CI-14's own parts and
projected 33.5 minutes on 2 cores, against the 35.3 minutes that CI-14 took. The difference is the
characterisation's wall time past its CPU shared by 2 workers (747 against 638 s), because the
last sessions run alone.

## Internal power at large loads (CI-13, PWR-1)

CI-13 showed that `internal_power` of a strong cell at a large load did not repeat between two
extractions. buf_8 at 5 pF draws about 9.03 pC from VPWR on the output rise, of which 8.999 pC
goes into the load, so the internal energy (about 0.05 pJ) is 0.3 % of the supply energy. The
rise_power of a point came from the VPWR integral less C x V^2, and the integral moved by about
1e-4 with the time points, which a unit in the sixth digit of one C was enough to change.

Two changes fix it. The load now hangs on a 0 V source, and the C x V^2 taken off the output rise
is vdd times the charge measured into the load on the same time points, so the two integrals'
errors cancel. The expected delay that sizes each transient now scales with the cell's drive
strength (R = 20 kohm / N, C = 5 fF x N) and adds one x1 stage on a path of positive sense. For
buf_8 at 5 pF the maximum step falls from 345 ps to 44 ps, and the count of steps a transient is
the same. With both, buf_8's rise_power moved by 0.19 % between the two extractions.

The committed index grids were refined with the earlier sizing (REF-2, REF-3). Their digest does
not cover the sizing, and they were not refined again. With the new sizing signoff's `arcs`
passed every arc of REL-3, and the kit medians moved by at most 0.075 point (plain buf_8).

## Index grids (REF-2; judged again in B-2)

`olra refine` starts each arc from the kit's 7 x 7 index, measures the arithmetic midpoint of
every interval (every point off the grid once a midpoint is set between each two index points),
and adds index points where cell_rise, cell_fall, rise_transition or fall_transition misses 4 % or
1.6 ps (doc/method.md, Characterisation and index grids). Every arc now holds 5 % or 2 ps at every
midpoint of its final grid; no arc is left out. "Before" is the worst midpoint of the kit's 7 x 7
grid, "after" that of the final grid, each as (table - ngspice) / ngspice at
(input_net_transition, total_output_net_capacitance). Every worst midpoint is a cell_fall.

| variant | cell | arc | grid | added (slew, load) | rounds | worst before | worst after |
|---|---|---|---|---|---|---|---|
| rc | inv_1 | A->Y | 10 x 11 | 3, 4 | 1 | -10.06 %: 54.25 against 60.32 ps at 1.075 ns, 2.45 fF | -5.30 % (1.60 ps): 28.56 against 30.16 ps at 0.8631 ns, 0.918 fF |
| rc | nand3_2 | A->Y | 9 x 9 | 2, 2 | 1 | -5.68 %: 334.64 against 354.79 ps at 1.075 ns, 21.9 fF | -3.55 %: 118.52 against 122.88 ps at 0.2024 ns, 7.71 fF |
| rc | nand3_2 | B->Y | 8 x 7 | 1, 0 | 1 | -5.33 %: 334.70 against 353.54 ps at 1.075 ns, 21.9 fF | -3.84 %: 165.89 against 172.52 ps at 0.4665 ns, 7.71 fF |
| rc | nand3_2 | C->Y | 8 x 7 | 1, 0 | 1 | -5.48 %: 87.23 against 92.29 ps at 1.075 ns, 0.5 fF | -3.29 %: 93.45 against 96.62 ps at 0.4665 ns, 0.5 fF |
| c | inv_1 | A->Y | 10 x 11 | 3, 4 | 1 | -10.20 %: 53.38 against 59.45 ps at 1.075 ns, 2.45 fF | -5.46 % (1.60 ps): 27.71 against 29.30 ps at 0.8631 ns, 0.918 fF |
| c | nand3_2 | A->Y | 9 x 9 | 2, 2 | 1 | -5.89 %: 296.87 against 315.44 ps at 1.075 ns, 21.9 fF | -3.80 %: 105.93 against 110.12 ps at 0.2024 ns, 7.71 fF |
| c | nand3_2 | B->Y | 9 x 8 | 2, 1 | 1 | -5.54 %: 301.32 against 319.00 ps at 1.075 ns, 21.9 fF | -3.56 %: 287.00 against 297.60 ps at 0.8631 ns, 21.9 fF |
| c | nand3_2 | C->Y | 8 x 7 | 1, 0 | 1 | -5.67 %: 84.46 against 89.54 ps at 1.075 ns, 0.5 fF | -3.44 %: 90.76 against 93.99 ps at 0.4665 ns, 0.5 fF |
| plain | inv_1 | A->Y | 12 x 13 | 5, 6 | 2 | -17.45 %: 31.10 against 37.68 ps at 1.075 ns, 2.45 fF | -3.49 %: 88.40 against 91.60 ps at 1.288 ns, 5.05 fF |
| plain | nand3_2 | A->Y | 10 x 11 | 3, 4 | 2 | -10.91 %: 25.78 against 28.94 ps at 1.075 ns, 0.959 fF | -3.38 % (1.31 ps): 37.37 against 38.67 ps at 0.8631 ns, 0.959 fF |
| plain | nand3_2 | B->Y | 9 x 9 | 2, 2 | 1 | -7.14 %: 43.44 against 46.78 ps at 1.075 ns, 0.959 fF | -3.99 %: 147.81 against 153.95 ps at 0.8631 ns, 7.71 fF |
| plain | nand3_2 | C->Y | 9 x 8 | 2, 1 | 1 | -8.99 %: 36.80 against 40.44 ps at 1.075 ns, 0.5 fF | -3.88 %: 137.72 against 143.28 ps at 1.288 ns, 7.71 fF |

- **Against the review run's table (geometric midpoints of the 7 x 7 grid):** the tables it
  named (plain inv_1, plain nand3_2 A, B and C, c inv_1, c nand3_2 A, B and C, all cell_fall)
  now hold at every arithmetic midpoint of their final grids. The arithmetic midpoints of the
  kit's grid miss by more than the review's geometric ones did (plain inv_1 -17.45 % against
  its 3.85 against 7.48 ps), as bilinear interpolation errs most there.
- **Margin:** rc and c inv_1 end at -5.30 % and -5.46 %. That is 1.60 ps, inside the 2 ps floor
  (excess 0.80 of the bound) and at the aim of 1.6 ps, so refinement stopped after one round.
- **Power tables** share each arc's grid and are not bounded. Their worst midpoint is 0.36 fJ
  off, on rise_power at the largest loads, where the values are 13 to 27 fJ; fall_power is within
  0.08 fJ (REF-1, `build/refine/`; REF-2 not read for this).
- **CI's sample (B-2):** `olra midpoints` measured all 2120 midpoints (530 points, four kinds) of
  nand3_2 c on the committed grids again. The worst is A->Y cell_fall at -3.804 %, equal to the
  REF-2 figure to the digit.
- **Second simulation (B-2):** `tests/test_built.py` measures that worst cell_fall midpoint
  (0.202 ns, 7.71 fF) with a deck of its own (a PWL ramp of slew / 0.6, B and C at vdd, 0.1 ps
  step): 110.124 ps against the refined measurement's 110.117 ps (+0.006 %; test bound 1 %).

### Cost of the grids

| run | variant | transients | ngspice CPU |
|---|---|---|---|
| REF-2 (refinement) | rc | 1078 | 582 s |
| REF-2 | c | 1138 | 476 s |
| REF-2 | plain | 1518 | 606 s |
| B-2 (`olra characterise` on the committed grids) | rc | 303 | 194 s |
| B-2 | c | 319 | 167 s |
| B-2 | plain | 419 | 198 s |
| B-2 (`olra midpoints`, nand3_2 c) | c | 530 | 330 s |
| CI-7, 2 cores (`olra characterise`) | rc | 303 | 197 s |
| CI-7 | c | 319 | 176 s |
| CI-7 | plain | 419 | 173 s |
| CI-7 (`olra midpoints`) | c | 530 | 384 s |

A transient costs 0.19 to 0.21 s of CPU on inv_1 and 0.53 to 0.73 s on nand3_2 (REF-2), against
the 0.33 s that architecture section 10 counts. At 70 to 100 points a table (this run's grids
hold 56 to 156) and 0.6 s a transient, the 22 arc states of six cells would take 1,540 to 2,200
transients and 15 to 22 CPU-minutes a variant at tt: 23 to 33 minutes on 2 cores for rc, c and
plain, against the 18 minutes that section 10 counts. The figure is measured again as the other
four cells land.

## Routes and layers (CI-4)

Each of the 78 test routes (six layers, fit set A and check set B) was extracted by Magic
(`olra extract --routes`), and `olra layers` fitted r and c over set A. The figures `layer_r` and
`layer_c` are the worst |error| against the techlef nom value of the slope and of each route of
2000 um and longer, with the place where it occurs. The bound is 5 %.

| layer | width (um) | r fit (ohm/um) | r techlef | layer_r | c fit (fF/um) | c techlef | layer_c |
|---|---|---|---|---|---|---|---|
| li1 | 0.17 | 75.294 | 75.294 | 0.004 % (2000 um) | 0.08769 | 0.08768 | 0.015 % (2000 um) |
| met1 | 0.14 | 0.89286 | 0.89286 | 0.004 % (2000 um) | 0.08475 | 0.08474 | 0.014 % (2000 um) |
| met2 | 0.14 | 0.89286 | 0.89286 | 0.004 % (2000 um) | 0.07797 | 0.07789 | 0.110 % (2000 um) |
| met3 | 0.30 | 0.15667 | 0.15667 | 0.007 % (2000 um) | 0.08569 | 0.08569 | 0.016 % (2000 um) |
| met4 | 0.30 | 0.15667 | 0.15667 | 0.007 % (2000 um) | 0.07589 | 0.07588 | 0.027 % (2000 um) |
| met5 | 1.60 | 0.018125 | 0.017812 | 1.754 % (fit) | 0.08781 | 0.08782 | 0.067 % (2000 um) |

Magic's extraction of a lone straight wire reproduces the Magic tech file's own sheet resistance
and area and perimeter C to within 0.01 %, and those sit close to the techlef's. The one visible
difference is met5, whose sheet resistance is 29 mohm/sq in the Magic tech file against 28.5 in
the techlef (+1.75 %). The intercepts are end effects of the layout. The R intercept is the
label inset, -r x width / 2 (li1: -6.37 ohm), and the C intercept is the perimeter C of the two
ends (met5: 0.124 fF).

The values shown beside the fit and not gated are in `build/report/layers.csv`.

| layer | setRC r (ohm/um) | setRC c (fF/um) | empirical c (fF/um) | its error against the fit |
|---|---|---|---|---|
| li1 | 71.76 | 0.1499 | 0.0687 | -21.7 % |
| met1 | 0.8929 | 0.1724 | 0.0695 | -18.0 % |
| met2 | 0.8929 | 0.1362 | 0.0633 | -18.8 % |
| met3 | 0.1567 | 0.2150 | 0.0714 | -16.7 % |
| met4 | 0.1567 | 0.1481 | 0.0650 | -14.3 % |
| met5 | 0.01781 | 0.1541 | 0.0816 | -7.1 % |

OpenROAD's `setRC.tcl` values for sky130hd come from a correlation on routed designs, so their C
includes neighbours and is 1.6 to 2.5 times the lone wire's. The empirical formula is the one in
Weste and Harris, CMOS VLSI Design, Lecture 8: Wires, Capacitance Formula. It was evaluated with
k = 3.9 and each layer's height and thickness from the Magic tech file. It lies 7 to 22 % below
the extraction, against the lecture's claim of 6 % (for a plain oxide, which the sky130 stack is
not). That claim is only reported beside the error and is never a pass mark.

Planted faults of `signoff/wires.toml` in CI-4. Each patch was applied to a copy and only
`olra layers` was rebuilt:

| fault | what it does | caught by |
|---|---|---|
| `drop_wire_r` | route R read as zero after a good Magic run | `spec:layer_r_met2`, 100 % |
| `swap_m1_m4_r` | met1 and met4 per-um R swapped after the fit | `spec:layer_r_met1`, 82.45 % |
| `c_x1000` | route C read a thousand times too large | `spec:layer_c_met3`, 99,916 % |

## Wire models (CI-5)

`olra reduce` built elmore, pi1 and pi3 from the fitted r and c at every check length (sets B
and L). Each kept R_path, C_tot and T_D within 1e-9 (`build/report/reduce.csv`; the same on every
route's own tree). OpenSTA read every SPEF written, with no warning, and its `report_net` wire
capacitance equalled C_tot. `olra wires` then ran each model against the 100-segment wire in the
inv_1 and buf_8 stage, at tt.

Worst stage-delay and receiver-slew error of each model and layer, over both drivers, both edges
and the lengths judged (every check length for pi3; up to the greatest length for pi1 and elmore),
with the length and driver where it occurs:

| layer | pi3 delay | pi3 slew | pi1 delay | pi1 slew (not gated) | elmore delay | elmore slew (not gated) |
|---|---|---|---|---|---|---|
| li1 | +0.89 % (320 um, inv_1) | +2.92 % (7000 um, buf_8) | -4.41 % (320 um, buf_8) | +19.14 % (320 um, buf_8) | -4.70 % (80 um, inv_1) | +4.75 % (80 um, inv_1) |
| met1 | +1.01 % (7000 um, inv_1) | +2.23 % (7000 um, buf_8) | +4.82 % (2560 um, buf_8) | +10.77 % (2560 um, buf_8) | -3.90 % (905 um, buf_8) | +9.19 % (905 um, buf_8) |
| met2 | +1.01 % (7000 um, inv_1) | +2.24 % (7000 um, buf_8) | +4.74 % (2560 um, buf_8) | +10.81 % (2560 um, buf_8) | -3.71 % (905 um, buf_8) | +8.83 % (905 um, buf_8) |
| met3 | +0.80 % (7000 um, buf_8) | +0.49 % (7000 um, buf_8) | +4.74 % (5120 um, buf_8) | +2.80 % (5120 um, buf_8) | -4.43 % (2560 um, buf_8) | +6.87 % (2560 um, buf_8) |
| met4 | +0.85 % (7965 um, buf_8) | +0.63 % (7965 um, buf_8) | +4.98 % (7000 um, buf_8) | +5.38 % (7241 um, buf_8) | -4.12 % (2560 um, buf_8) | +6.68 % (2560 um, buf_8) |
| met5 | -1.24 % (30 um, inv_1) | -1.95 % (30 um, inv_1) | +2.15 % (10240 um, buf_8) | -1.95 % (30 um, inv_1) | -4.20 % (10240 um, buf_8) | +3.61 % (10240 um, buf_8) |

- **pi3 against the lecture:** Weste and Harris, CMOS VLSI Design, Lecture 8: Wires, gives 3 %
  for a 3-segment pi. pi3 measured at most 1.24 % on delay and 2.92 % on slew.
- **Short met5:** at 30 um of met5 all three models lie 1.24 % fast on delay and 1.95 % on
  slew, and they agree with each other within 0.01 ps. The difference is in the wire they are
  built from. The fitted slope leaves out the 0.124 fF end C of the extracted route, which is
  4.5 % of its 2.76 fF.
- **pi1 and elmore:** their errors grow with the wire's share of the stage delay, and buf_8 (the
  strong driver) sets most of them. At the delay-only lengths their slews missed by up to 19 %
  while their delays passed, so the greatest lengths now hold slew as well (next section).
- **Invariants:** delay rose with length on every set-B series (reference and each model, both
  drivers and edges). t50 / T_D was 0.7575 for every route tree and between 0.139 and 0.787 at the
  132 leaves of the 12 random trees, all within 1 + 1e-3 (`build/report/step_delay.csv`).
- **Greatest lengths (delay only):** these are from S-1, and the errors 10 % past them are
  from CI-5. They were replaced by S-2's lengths below.

| layer | pi1 greatest | pi1 at +10 % | elmore greatest | elmore at +10 % |
|---|---|---|---|---|
| li1 | 320 um | -4.76 % (352 um, buf_8) | 80 um | -5.25 % (88 um, inv_1) |
| met1 | 2560 um | +4.76 % (2816 um, buf_8) | 905 um | -4.41 % (996 um, buf_8) |
| met2 | 2560 um | +4.69 % (2816 um, buf_8) | 905 um | -4.22 % (996 um, buf_8) |
| met3 | 5120 um | +4.96 % (5632 um, buf_8) | 2560 um | -5.01 % (2816 um, buf_8) |
| met4 | 7241 um | +5.09 % (7965 um, buf_8) | 2560 um | -4.69 % (2816 um, buf_8) |
| met5 | 10240 um | +2.40 % (11264 um, buf_8) | 10240 um | -4.66 % (11264 um, buf_8) |

## Greatest lengths held on slew (S-2, W-2)

A greatest length is now the last study length at which both the stage delay and the
receiver-input slew hold 5 %, for both drivers and both edges. The old length (delay alone) and
the new one come from the same study, S-2. The delay-only lengths of S-2 equal S-1's.

| layer | pi1 old | pi1 new | pi1 first miss | elmore old | elmore new | elmore first miss |
|---|---|---|---|---|---|---|
| li1 | 320 um | 40 um | slew +6.69 % at 57 um | 80 um | 80 um | slew +8.15 % at 113 um |
| met1 | 2560 um | 1280 um | slew +7.92 % at 1810 um | 905 um | 453 um | slew +5.45 % at 640 um |
| met2 | 2560 um | 1280 um | slew +7.86 % at 1810 um | 905 um | 453 um | slew +5.16 % at 640 um |
| met3 | 5120 um | 5120 um | slew +5.40 % at 7241 um | 2560 um | 1810 um | slew +6.88 % at 2560 um |
| met4 | 7241 um | 5120 um | slew +5.38 % at 7241 um | 2560 um | 1810 um | slew +6.69 % at 2560 um |
| met5 | 10240 um | 10240 um | none to 10240 um | 10240 um | 10240 um | none to 10240 um |

Slew misses first on every shortened pair, and on met5 neither model misses up to the longest
length studied. The wire check of W-2 judges each pair at its new greatest length against the
extracted route and reports it 10 % past. Each figure is the worst over both drivers and edges,
as a signed error with its driver:

| layer | pi1 delay | pi1 slew | pi1 at +10 %, delay and slew | elmore delay | elmore slew | elmore at +10 %, delay and slew |
|---|---|---|---|---|---|---|
| li1 | +0.50 % (inv_1) | +3.07 % (buf_8) | +0.64 and +3.87 % (44 um) | -4.70 % (inv_1) | +4.75 % (inv_1) | -5.25 and +5.59 % (88 um) |
| met1 | +3.29 % (buf_8) | +4.69 % (buf_8) | +3.61 and +5.58 % (1408 um) | -1.31 % (buf_8) | +2.91 % (buf_8) | -1.55 and +3.49 % (498 um) |
| met2 | +3.17 % (buf_8) | +4.58 % (buf_8) | +3.49 and +5.49 % (1408 um) | -1.27 % (inv_1) | +2.72 % (buf_8) | -1.45 and +3.26 % (498 um) |
| met3 | +4.74 % (buf_8) | +2.80 % (buf_8) | +4.96 and +3.46 % (5632 um) | -2.66 % (buf_8) | +4.39 % (buf_8) | -3.08 and +4.99 % (1991 um) |
| met4 | +4.53 % (buf_8) | +2.81 % (buf_8) | +4.76 and +3.45 % (5632 um) | -2.44 % (buf_8) | +4.20 % (buf_8) | -2.84 and +4.81 % (1991 um) |
| met5 | +2.15 % (buf_8) | -1.95 % (inv_1) | +2.40 and -1.15 % (11264 um) | -4.20 % (buf_8) | +3.61 % (buf_8) | -4.66 and +4.01 % (11264 um) |

- **Margin at the limit:** the study's reference is the fitted wire and the check's is the
  extracted route. The closest pairs at their limit are elmore on li1 (-4.70 % delay and
  +4.75 % slew at 80 um, unchanged from CI-5) and pi1 on met3 and met4 (delay +4.74 % and
  +4.53 % at 5120 um).
- **Planted fault:** `pi_c_far` was caught by `spec:wires_pi1_met2` at 9.69 % in W-2's signoff
  run. The met2 limit is now 1280 um, where CI-5 caught it at 33.67 % at 2560 um.
- **OpenSTA (STA-1):** the slew a reduced net gives the receiver reaches OpenSTA through either
  delay calculator. On li1 at 320 um with inv_1, pi1's slew at u2/A lies -4.8 % (rise) and
  -3.5 % (fall) from pi3's under the default `dmp_ceff_elmore`, and +4.7 % and +9.9 % under
  `arnoldi`. STA-1 set the models beside each other in OpenSTA only, and did not compare
  OpenSTA's slews with ngspice.

The planted fault `pi_c_far` puts all of pi1's C at the far end. In CI-5 it was caught by
`spec:wires_pi1_met2` at 33.67 % against 5 %. Its build (`olra reduce && olra wires`) took about
6 min 20 s on 2 cores.

## Intrinsic delay (FAN-3)

t_int of the slowest pin (the mean of its two edges), and the two judged figures over the
delivered cells, pins and edges, from `build/report/intrinsic.csv` and the signoff runs of FAN-3,
whose Liberty is the committed sample under `lib/`:

| cell | rc | c | plain |
|---|---|---|---|
| inv_1 (A) | 37.74 ps | 36.89 ps | 26.48 ps |
| clkbuf_4 (A) | 115.42 ps | 112.47 ps | 83.68 ps |
| buf_8 (A) | 89.28 ps | 84.68 ps | 66.96 ps |
| and2_2 (B) | 150.14 ps | 147.32 ps | 108.69 ps |
| nand3_2 (C) | 86.11 ps | 77.55 ps | 56.91 ps |
| mux2i_1 (S) | 186.76 ps | 179.78 ps | 130.11 ps |
| nor2_1 (A) | 75.54 ps | 74.35 ps | 54.63 ps |
| intrinsic_self | 3.70 % | 4.10 % | 4.36 % |
| intrinsic_kit | 1.88 % | 4.29 % | 26.17 % (not bounded) |
| kit median over every pin | 5.31 % | 5.74 % | 20.22 % |

- **Judged rows:** `intrinsic_self` takes every delivered cell, pin and edge, and
  `intrinsic_kit` the two edges of each delivered cell's slowest pin. The delivered cells are
  inv_1, clkbuf_4, buf_8 and and2_2 in each variant, 8 rows of `intrinsic_kit` (plain mux2i_1's
  slowest pin, S, has its arc left out). The last row is the kit median over all 26 gated rows of
  the seven cells, a study figure.
- **Left out for intrinsic_self:** mux2i_1 in rc (A0 rise 6.73 %, A1 rise 6.25 %, S rise
  5.09 %) and c (A0 rise 5.71 %), nand3_2 in c (10.49 %) and plain (10.08 %), and nor2_1 in c
  (B rise 5.38 %) and plain (B rise 7.00 %). nand3_2 and nor2_1 in rc, already out for the kit
  median, lie 12.43 % and 5.19 % off. Each cell goes whole, because a Liberty with one arc
  missing would leave OpenSTA no path through that pin.
- **Why:** in CHAIN-1 a straight ramp of the chain's slew into nand3_2 (c) gave 77.5 ps on its C
  rise, within 2.1 % of the Liberty's 79.1 ps, against 88.4 ps in the chain. So the input edge's
  shape, not the load, sets the difference on the rise. On the fall the real load alone moves the
  ramp-driven delay 5 % from a capacitor's. NLDM, characterised with a ramp, carries neither.
- **Closest to the bound:** plain inv_1's fall at +4.36 %, c buf_8's rise at -4.10 % and rc
  buf_8's rise at -3.70 %.

## The edge's share and the side states (CHAIN-4)

Each gated row (the side state slowest in the chain, for each pin and edge) split into the
table's own error at the chain's point and the input edge's share, all three against t_int:
(Liberty − t_int) / t_int = (Liberty − t_ramp) / t_int + (t_ramp − t_int) / t_int, in %.
t_ramp is the same loaded middle cell driven by a straight ramp of the slew it saw. "(out)"
marks a cell that the pair's Liberty leaves out; its value is the table its characterisation
would have written. Rows from `build/report/intrinsic.csv` of run CHAIN-4.

| cell | pin | edge | rc | c | plain |
|---|---|---|---|---|---|
| inv_1 | A | rise | +2.55 = +5.98 - 3.43 | +2.72 = +5.41 - 2.69 | +3.61 = +7.29 - 3.68 |
| inv_1 | A | fall | +0.72 = +5.79 - 5.07 | +0.13 = +5.02 - 4.89 | +4.36 = +7.46 - 3.10 |
| clkbuf_4 | A | rise | -2.77 = +0.84 - 3.61 | -2.61 = +0.70 - 3.31 | -2.90 = +0.57 - 3.47 |
| clkbuf_4 | A | fall | +0.05 = +1.56 - 1.51 | +0.08 = +1.51 - 1.43 | +0.26 = +1.72 - 1.46 |
| buf_8 | A | rise | -3.70 = +1.67 - 5.37 | -4.10 = +1.33 - 5.43 | -3.76 = +1.47 - 5.24 |
| buf_8 | A | fall | -0.18 = +1.86 - 2.04 | +0.11 = +1.62 - 1.50 | +0.60 = +2.20 - 1.60 |
| nand3_2 | A | rise | -11.64 = +3.59 - 15.23 (out) | -10.25 = +3.54 - 13.79 (out) | -7.79 = +5.00 - 12.79 (out) |
| nand3_2 | A | fall | +0.23 = +9.37 - 9.14 (out) | -0.46 = +8.17 - 8.63 (out) | +3.40 = +11.30 - 7.90 (out) |
| nand3_2 | B | rise | -12.17 = +2.73 - 14.89 (out) | -10.43 = +2.72 - 13.16 (out) | -9.43 = +3.33 - 12.76 (out) |
| nand3_2 | B | fall | +7.23 = +9.47 - 2.24 (out) | +6.61 = +8.69 - 2.08 (out) | +7.09 = +9.05 - 1.96 (out) |
| nand3_2 | C | rise | -12.43 = +1.84 - 14.26 (out) | -10.49 = +1.87 - 12.36 (out) | -10.08 = +2.25 - 12.33 (out) |
| nand3_2 | C | fall | +9.89 = +10.03 - 0.13 (out) | +9.03 = +9.15 - 0.11 (out) | +9.33 = +9.46 - 0.13 (out) |
| mux2i_1 | A0 | rise | -6.73 = +3.53 - 10.26 (out) | -5.71 = +3.31 - 9.02 (out) | -2.69 = +4.69 - 7.37 |
| mux2i_1 | A0 | fall | -1.29 = +4.78 - 6.08 (out) | -0.53 = +4.65 - 5.19 (out) | -2.22 = +3.81 - 6.03 |
| mux2i_1 | A1 | rise | -6.25 = +4.17 - 10.42 (out) | -4.63 = +4.18 - 8.81 (out) | -2.69 = +4.68 - 7.36 |
| mux2i_1 | A1 | fall | -0.79 = +4.21 - 5.01 (out) | +1.22 = +4.17 - 2.95 (out) | -2.21 = +3.83 - 6.03 |
| mux2i_1 | S | rise | +5.09 = +4.99 + 0.10 (out) | +4.13 = +3.96 + 0.17 (out) | +1.84 = +1.64 + 0.20 (out) |
| mux2i_1 | S | fall | -2.32 = +3.68 - 6.01 (out) | -2.27 = +3.19 - 5.46 (out) | -1.76 = +3.42 - 5.18 (out) |

- **The edge's share** is negative on every row but mux2i_1's S rise: a real cell's output edge
  is slower through the middle cell than a straight ramp of the same 20 % to 80 % time, by 1.4
  to 5.4 % on the three buffers and inverters and by 7.4 to 15.2 % on the rises of the stacked
  cells' data pins.
- **Misses that are the edge's shape:** every rise that misses 5 % (nand3_2's rises in every
  variant, mux2i_1's A0 and A1 rises in rc and c) has a table error of +1.84 to +5.00 %, under or
  at the bound, and an edge share of -9.02 to -15.23 %.
- **Misses that carry table error:** nand3_2's B and C falls (+8.69 to +10.03 % table, edge
  -0.11 to -2.24 %), and mux2i_1's S rise in rc (+4.99 % table, +0.10 % edge, +5.09 % in all).
  The table's error at the chain's point includes the load's shape: the table is measured into a
  capacitor and the chain's middle cell drives the next cell's pin, whose charge over vdd is the
  load given.
- **The ramp-based figure is not a better gate:** inv_1's table error is +5.02 to +7.46 % while
  its gated error stays within 4.36 %, because the edge's share cancels part of it.

Per side state (design review D3), the report gives each state's own error against its own
characterised table at its own point. For mux2i_1's A0 and A1 in rc and c the state that is
not gated lies within -1.61 to +9.36 % of its own table, and its Liberty error (+28 to +34 %)
only says that the Liberty holds the slower state's delay. The slowest state in the chain is not
the characterisation's slowest at that point for one pin and edge, mux2i_1's S rise in rc and
plain: in rc the chain's slowest state (A0&!A1) lies +0.70 % from its own table, and the
Liberty's +5.09 % comes from the other state's table (!A0&A1).

## Two-input cells (TWO-1, REL-6)

Kit median (`olra compare`, bound 10 % extracted and 25 % plain) and `intrinsic_self` with its
split (the worst gated row; Liberty − t_int = table error + edge share, against t_int):

| cell | variant | kit median | worst row | gated = table + edge | Liberty |
|---|---|---|---|---|---|
| nor2_1 | rc | 10.081 % | B rise | +5.19 = +6.90 - 1.70 | left out (kit median) |
| nor2_1 | c | 9.737 % | B rise | +5.38 = +6.60 - 1.22 | left out (intrinsic_self) |
| nor2_1 | plain | 8.861 % | B rise | +7.00 = +8.25 - 1.25 | left out (intrinsic_self) |
| and2_2 | rc | 4.751 % | A rise | -1.74 = +1.37 - 3.11 | delivered |
| and2_2 | c | 2.713 % | A rise | -1.59 = +1.33 - 2.92 | delivered |
| and2_2 | plain | 11.214 % | A rise | -1.81 = +1.39 - 3.19 | delivered |

- nor2_1's edge share is small (-0.01 to -3.09 % on every row), as the plain study predicted,
  but its B pin's table error at the chain's point is +5.5 to +8.9 %: the next nor2_1's B input
  is not the capacitor of the same charge that the table was measured into.
- With and2_2 in, every written Liberty (inv_1, clkbuf_4, buf_8, and2_2) maps the test design in
  Yosys (run MAP-1). The section on intrinsic delay gives the judged figures over the four
  delivered cells.

L_d (um) of the two cells in the release (REL-6), "(past)" where C(L_d) passes the driver's
`max_capacitance`:

| variant | cell | t_int | li1 | met1 | met2 | met3 | met4 | met5 |
|---|---|---|---|---|---|---|---|---|
| rc | nor2_1 | 75.54 ps | 130 | 1371 (past) | 1430 (past) | 3308 (past) | 3515 (past) | 9707 (past) |
| rc | and2_2 | 150.14 ps | 211 | 1949 | 2032 | 4675 (past) | 4968 (past) | 13686 (past) |
| c | nor2_1 | 74.35 ps | 129 | 1360 (past) | 1418 (past) | 3281 (past) | 3478 (past) | 9630 (past) |
| c | and2_2 | 147.32 ps | 211 | 1935 | 2018 | 4643 (past) | 4921 (past) | 13556 (past) |
| plain | nor2_1 | 54.63 ps | 111 | 1166 (past) | 1216 (past) | 2813 (past) | 2989 (past) | 8255 (past) |
| plain | and2_2 | 108.69 ps | 181 | 1662 | 1733 | 3988 (past) | 4238 (past) | 11644 (past) |

## Drive distance (CHAIN-3)

L_d of inv_1 and buf_8 in rc at tt, with L_rc = sqrt(t_int / (r c)) beside it (um):

| layer | inv_1 L_rc | inv_1 L_d | ratio | buf_8 L_rc | buf_8 L_d | ratio |
|---|---|---|---|---|---|---|
| li1 | 76 | 85 | 1.120 | 116 | 125 | 1.076 |
| met1 | 706 | 962 | 1.361 | 1086 | 1451 | 1.336 |
| met2 | 736 | 1002 | 1.361 | 1132 | 1513 | 1.336 |
| met3 | 1677 | 2326 | 1.387 | 2579 | 3502 | 1.358 |
| met4 | 1782 | 2471 | 1.387 | 2740 | 3721 | 1.358 |
| met5 | 4870 | 6826 | 1.402 | 7490 | 10416 | 1.391 |

- Every bisection took 10 midpoints and 13 transients with its final point. t_w rose with L over
  every evaluation.
- At L_d, inv_1's net C passes its `max_capacitance` (0.181 pF) on met3 (1.11 times), met4
  (1.05) and met5 (3.32). buf_8 stays under 0.18 of its own.
- The wire's share of the stage delay at L_d is 38 % (inv_1) and 51 % (buf_8) on li1, 8 % and
  39 % on met2, and 1 % and 12 % on met5.
- **Second simulation:** `tests/test_chain_built.py` measures inv_1's met2 L_d point again in a
  deck of its own, with 200 pi sections and half the step. On CHAIN-3's build it gave t_w
  37.752 ps against 37.755 ps (-0.006 %) and a stage delay of 475.54 against 475.62 ps
  (-0.015 %), with a test bound of 1 %.
- **Closed form by hand:** `tests/test_chain.py` checks L_rc for inv_1 on met2 against a hand
  calculation: 0.892856 ohm/um x 0.0779701 fF/um is 6.96161e-17 s/um^2, and 37.74 ps over that
  is 542116 um^2, whose root is 736.29 um.

## Where the wire takes over (LX-3)

inv_1 in rc at tt, lengths in um. L_x is where the wire's own delay t_w equals the gate's delay
with that wire. L_s is where one stage of L (from a 50 ps table ramp to the copy's input) is as
slow as two stages of L / 2, searched on each edge, the slower edge's taken (rise, for inv_1 on
every layer); the bracket is the one its search stopped in, at a ratio within 1e-3 of 1. L_cap is
`max_capacitance` (0.1813 pF) over the layer's c, and L_slew is where the far end's transition
reaches `default_max_transition` (1.5 ns).

| layer | L_d | L_x | L_s (rise / fall) | L_s bracket | L_cap | L_slew | flagged past L_cap or L_slew |
|---|---|---|---|---|---|---|---|
| li1 | 84.7 | 118 | 239 (239 / 177) | 2.0 % | 2067 | 539.8 | none |
| met1 | 961.5 | 7462 | 2560 (2560 / 2097) | 6.9 % | 2139 | 1566 | L_x, L_s |
| met2 | 1002.4 | 7464 | 2669 (2669 / 2186) | 6.9 % | 2325 | 1701 | L_x, L_s |
| met3 | 2325.7 | 42401 | 5868 (5868 / 4820) | 28.6 % | 2116 | 1591 | L_d, L_x, L_s |
| met4 | 2471.4 | 42404 | 6459 (6459 / 5122) | 6.9 % | 2389 | 1794 | L_d, L_x, L_s |
| met5 | 6825.9 | 364699 | 17044 (17044 / 14609) | 28.6 % | 2064 | 1560 | L_d, L_x, L_s |

The headline (`build/report/split_even.csv`), with every flagged length left out, is li1: L_s 239
um at a 50 ps input. On met3 and met5 the ratio stays within 1e-3 of 1 over a wide span, because
the gate's R times the wire's C sets nearly all of both sides, so L_s is resolved only to the 28.6
% bracket given. On the metal layers the split-even length of inv_1 lies past both its capacitance
and its slew limit, so no flow would build such a stage, and `repair_design` splits those nets on
slew and capacitance first. L_x lies past L_d on every layer here, and below it only where li1's r
shields a strong driver from the next pin (buf_8, run REL-8). On metal, L_x is where the wire's
own resistance reaches about 6.6 kOhm (r x L_x: 6.66 kOhm on met1, 6.64 on met3, 6.61 on met5), so
it follows r and hardly c: 7.5 mm on met1 and 365 mm on met5. On li1 (8.87 kOhm) L_x lies 39 %
past L_d. With the defaults (25 gate delays a clock, half in wires, so 12 drive distances),
inv_1's reach is 1.02 mm on li1 and 11.5 mm on met1, and its drive region holds 955 gates on li1
and 123,148 on met1 at 133,205 gates per mm^2 (`build/report/reach.csv`).

## Where the wire takes over, every cell (REL-8)

The delivered rows of rc at tt (um; "past" gives L_d / L_x / L_s against L_cap and L_slew). c
and plain are in `reports/drive_release.csv`.

| cell | layer | L_d | L_x | L_s (edge) | L_cap | L_slew | past: L_d / L_x / L_s |
|---|---|---|---|---|---|---|---|
| and2_2 | li1 | 211 | 230 | 408 (fall) | 3,456 | 579 | no / no / no |
| and2_2 | met1 | 1,949 | 4,481 | 3,830 (rise) | 3,576 | 2,834 | no / L_cap and L_slew / L_cap and L_slew |
| and2_2 | met2 | 2,032 | 4,534 | 3,993 (rise) | 3,887 | 3,048 | no / L_cap and L_slew / L_cap and L_slew |
| and2_2 | met3 | 4,675 | 22,115 | 9,197 (rise) | 3,537 | 3,088 | L_cap and L_slew / L_cap and L_slew / L_cap and L_slew |
| and2_2 | met4 | 4,968 | 22,237 | 9,773 (rise) | 3,993 | 3,484 | L_cap and L_slew / L_cap and L_slew / L_cap and L_slew |
| and2_2 | met5 | 13,686 | 184,684 | 26,710 (rise) | 3,451 | 3,074 | L_cap and L_slew / L_cap and L_slew / L_cap and L_slew |
| buf_8 | li1 | 125 | 123 | 296 (fall) | 57,020 | 528 | no / no / no |
| buf_8 | met1 | 1,451 | 1,886 | 2,733 (rise) | 58,998 | 5,030 | no / no / no |
| buf_8 | met2 | 1,513 | 1,944 | 3,212 (fall) | 64,127 | 5,271 | no / no / no |
| buf_8 | met3 | 3,502 | 6,830 | 7,011 (rise) | 58,349 | 9,141 | no / no / no |
| buf_8 | met4 | 3,721 | 6,970 | 7,408 (rise) | 65,888 | 10,018 | no / no / no |
| buf_8 | met5 | 10,416 | 48,005 | 21,065 (rise) | 56,940 | 11,538 | no / L_slew / L_slew |
| clkbuf_4 | li1 | 182 | 190 | 341 (fall) | 5,899 | 589 | no / no / no |
| clkbuf_4 | met1 | 1,690 | 2,928 | 3,416 (rise) | 6,104 | 4,239 | no / no / no |
| clkbuf_4 | met2 | 1,762 | 2,986 | 3,541 (rise) | 6,634 | 4,484 | no / no / no |
| clkbuf_4 | met3 | 4,089 | 13,304 | 8,430 (rise) | 6,037 | 5,716 | no / L_cap and L_slew / L_cap and L_slew |
| clkbuf_4 | met4 | 4,333 | 13,448 | 8,958 (rise) | 6,817 | 6,394 | no / L_cap and L_slew / L_cap and L_slew |
| clkbuf_4 | met5 | 11,968 | 108,479 | 25,547 (rise) | 5,891 | 6,011 | L_cap and L_slew / L_cap and L_slew / L_cap and L_slew |
| inv_1 | li1 | 85 | 118 | 239 (rise) | 2,067 | 540 | no / no / no |
| inv_1 | met1 | 962 | 7,462 | 2,560 (rise) | 2,139 | 1,566 | no / L_cap and L_slew / L_cap and L_slew |
| inv_1 | met2 | 1,002 | 7,464 | 2,669 (rise) | 2,325 | 1,701 | no / L_cap and L_slew / L_cap and L_slew |
| inv_1 | met3 | 2,326 | 42,401 | 5,868 (rise) | 2,116 | 1,591 | L_cap and L_slew / L_cap and L_slew / L_cap and L_slew |
| inv_1 | met4 | 2,471 | 42,404 | 6,459 (rise) | 2,389 | 1,794 | L_cap and L_slew / L_cap and L_slew / L_cap and L_slew |
| inv_1 | met5 | 6,826 | 364,699 | 17,044 (rise) | 2,064 | 1,560 | L_cap and L_slew / L_cap and L_slew / L_cap and L_slew |

- **L_x below L_d:** buf_8 on li1 in every variant (rc 122.9 against 125.1 um, c 119.3 against
  121.8, plain 105.3 against 108.3). li1's r (75 ohm/um) shields buf_8's output from the next
  buf_8's pin, so the gate's delay with the wire falls below its t_int. Every other row has
  L_x past L_d.
- **Flags over the 72 delivered rows:** L_d lies past L_cap and L_slew on 19 rows and past
  L_slew alone on 2; L_s past both on 37 and past L_slew alone on 5. The headline
  (`reports/split_even_release.csv`) holds the other 30 L_s: every cell on li1, buf_8 on li1 to
  met4, clkbuf_4 on li1 to met2.
- **Reach at the defaults** (12 drive distances): in rc, on li1 1.02 mm (inv_1) to 2.54 mm
  (and2_2), on met2 12.0 mm (inv_1) to 24.4 mm (and2_2); the drive region on met2 holds 133,856
  gates (inv_1) to 549,830 (and2_2).

## Drive distance, every cell (REL-4)

L_d of every cell and layer at tt in each variant, from `build/release/report/drive.csv`
(committed as `reports/drive_release.csv`). A star marks an L_d whose net C (wire and next pin)
is past the driver's `max_capacitance`. "Not delivered" marks a cell left out of that Liberty,
or whose slowest pin's arc is (plain mux2i_1's S). Every bisection took 10 midpoints, and L_d /
L_rc lies between 1.04 and 1.41.

rc (L_d in um, with L_d / L_rc):

| cell (slowest pin) | t_int | li1 | met1 | met2 | met3 | met4 | met5 |
|---|---|---|---|---|---|---|---|
| inv_1 (A) | 37.74 ps | 85 (1.12) | 962 (1.36) | 1002 (1.36) | 2326 * (1.39) | 2471 * (1.39) | 6826 * (1.40) |
| clkbuf_4 (A) | 115.42 ps | 182 (1.38) | 1690 (1.37) | 1762 (1.37) | 4089 (1.39) | 4333 (1.39) | 11968 * (1.41) |
| buf_8 (A) | 89.28 ps | 125 (1.08) | 1451 (1.34) | 1513 (1.34) | 3502 (1.36) | 3721 (1.36) | 10416 (1.39) |
| nand3_2 (C), not delivered | 86.11 ps | 121 (1.06) | 1441 (1.35) | 1502 (1.35) | 3504 * (1.38) | 3723 * (1.38) | 10311 * (1.40) |
| mux2i_1 (S), not delivered | 186.76 ps | 190 (1.13) | 2133 * (1.36) | 2224 * (1.36) | 5187 * (1.39) | 5512 * (1.39) | 15263 * (1.41) |
| a22oi_1 (A2), not delivered | 151.54 ps | 191 (1.26) | 1963 * (1.39) | 2047 * (1.39) | 4697 * (1.40) | 4991 * (1.40) | 13749 * (1.41) |

c (L_d in um, with L_d / L_rc):

| cell (slowest pin) | t_int | li1 | met1 | met2 | met3 | met4 | met5 |
|---|---|---|---|---|---|---|---|
| inv_1 (A) | 36.89 ps | 83 (1.12) | 951 (1.36) | 991 (1.36) | 2299 * (1.39) | 2443 * (1.39) | 6748 * (1.40) |
| clkbuf_4 (A) | 112.47 ps | 181 (1.38) | 1673 (1.37) | 1744 (1.37) | 4036 (1.39) | 4289 (1.39) | 11814 * (1.41) |
| buf_8 (A) | 84.68 ps | 122 (1.08) | 1429 (1.35) | 1489 (1.35) | 3438 (1.37) | 3653 (1.37) | 10171 (1.39) |
| nand3_2 (C), not delivered | 77.55 ps | 115 (1.06) | 1367 (1.35) | 1421 (1.35) | 3325 * (1.38) | 3533 * (1.38) | 9784 * (1.40) |
| mux2i_1 (S), not delivered | 179.78 ps | 188 (1.14) | 2093 * (1.36) | 2182 * (1.36) | 5089 * (1.39) | 5394 * (1.39) | 14976 * (1.41) |
| a22oi_1 (A2), not delivered | 140.57 ps | 184 (1.26) | 1891 * (1.39) | 1971 * (1.39) | 4524 * (1.40) | 4807 * (1.40) | 13242 * (1.41) |

plain (L_d in um, with L_d / L_rc):

| cell (slowest pin) | t_int | li1 | met1 | met2 | met3 | met4 | met5 |
|---|---|---|---|---|---|---|---|
| inv_1 (A) | 26.48 ps | 70 (1.11) | 805 (1.36) | 837 (1.36) | 1948 (1.39) | 2070 (1.39) | 5718 * (1.40) |
| clkbuf_4 (A) | 83.68 ps | 156 (1.38) | 1447 (1.38) | 1509 (1.38) | 3490 (1.40) | 3699 (1.39) | 10217 * (1.41) |
| buf_8 (A) | 66.96 ps | 108 (1.08) | 1267 (1.35) | 1317 (1.34) | 3057 (1.37) | 3240 (1.37) | 9044 (1.39) |
| nand3_2 (C), not delivered | 56.91 ps | 96 (1.04) | 1171 (1.35) | 1218 (1.35) | 2848 (1.38) | 3027 (1.38) | 8382 * (1.40) |
| mux2i_1 (S), not delivered | 130.11 ps | 159 (1.13) | 1790 * (1.37) | 1861 * (1.36) | 4341 * (1.39) | 4613 * (1.39) | 12740 * (1.41) |
| a22oi_1 (A2), not delivered | 97.12 ps | 152 (1.25) | 1571 * (1.39) | 1638 * (1.39) | 3770 * (1.40) | 3996 * (1.40) | 11036 * (1.41) |

- **a22oi_1** misses intrinsic_self in every variant: its B2 fall (side A1&!A2&B1) lies +5.98 %
  (rc), +6.12 % (c) and +9.45 % (plain) from the Liberty, and several rises 5 to 7 % the other
  way. It is left out of the three Liberties and listed, as nand3_2 and mux2i_1 are.
- **With a22oi_1 out,** the release delivers the same four cells as CI, and its judged
  intrinsic figures (REL-9) equal CI's (FAN-3): `intrinsic_self` and `intrinsic_kit` are
  3.7033 % and 1.8765 % in rc, 4.0975 % and 4.2945 % in c, and 4.3591 % and 26.1733 % in plain.
- **Weak cells on low-r layers:** mux2i_1 and a22oi_1 pass their `max_capacitance` at L_d on
  met1 and above in every variant, and inv_1 on met3 and above in rc and c.

## Buffered met2 path (CAP-2)

clkbuf_4, three buf_8 and an inv_1 on four nets of the 1000 um met2 route, rc cells, tt. The
path delay runs from u0/A to u4/A. ngspice takes the Magic extractions with each net as 100
segments, and OpenSTA takes a Liberty and a SPEF of the same route. The table is in
`doc/method.md` (Buffered met2 path). Stage by stage with pi3 and OLRA's rc Liberty (own delay
of each cell and wire, OpenSTA against ngspice):

| stage | rise | fall |
|---|---|---|
| u0 clkbuf_4 | 259.30 / 256.17 ps (+1.22 %) | 245.55 / 243.66 ps (+0.78 %) |
| n1 | 39.97 / 42.76 ps (-6.53 %) | 38.38 / 40.63 ps (-5.54 %) |
| u1 buf_8 | 196.19 / 200.17 ps (-1.99 %) | 204.89 / 221.49 ps (-7.49 %) |
| n2 | 38.32 / 42.90 ps (-10.68 %) | 35.59 / 38.12 ps (-6.63 %) |
| u2 buf_8 | 172.66 / 178.73 ps (-3.40 %) | 165.37 / 181.38 ps (-8.83 %) |
| n3 | 38.28 / 43.02 ps (-11.03 %) | 35.61 / 38.37 ps (-7.20 %) |
| u3 buf_8 | 170.01 / 176.83 ps (-3.85 %) | 164.76 / 180.77 ps (-8.86 %) |
| n4 | 34.54 / 38.76 ps (-10.87 %) | 32.36 / 35.14 ps (-7.89 %) |

The buf_8 output slews lie 10.8 to 12.9 % below ngspice's on both edges. On the rise the wires'
own delays lie 7 to 11 % short and the repeaters 2 to 4 %, and on the fall the repeaters carry
most of the miss.

## Fan-out bench (CAP-1, CAP-2)

Three netlists with no wire, each net joining pins, from a 50 ps ramp at port in, OpenSTA with
each written tt Liberty against ngspice on the same variant's netlists (`olra fanout`): the
fan-out path (inv_1 driving the A pins of five buf_8 and of an inv_1, `sta/fanout.v`), the FO4
chain (`sta/fo4_chain.v`) and the fan-out chain (`sta/fanout_chain.v`). Every arrival of CAP-2
is in `doc/method.md` (Fan-out path). The worst |error| of each row, bound 10 %:

| variant | `path_fanout` | `path_fo4` | `path_chain` |
|---|---|---|---|
| rc | 9.0578 % | 7.5365 % | 9.0965 % |
| c | 9.0417 % | 6.9763 % | 8.2035 % |
| plain | 8.3299 % | 7.4485 % | 7.0912 % |

The timing capacitance of each pin is its delay-threshold charge plus a share of its late
charge. CAP-1 set the share on the tables of the committed samples, each pin's capacitances
rewritten and the three netlists timed again against FAN-7's ngspice arrivals, worst |error| of
each netlist over both ends and edges:

| share | rc fan-out path | rc fan-out chain | rc FO4 chain | c fan-out path | c fan-out chain | plain fan-out path | plain fan-out chain |
|---|---|---|---|---|---|---|---|
| 0 (FAN-7) | 6.55 % | 14.04 % | 11.61 % | 6.03 % | 12.88 % | 4.64 % | 10.09 % |
| 0.40 | 8.22 % | 9.52 % | 7.90 % | 8.24 % | 8.60 % | 7.60 % | 7.34 % |
| 0.43 | 8.92 % | 9.18 % | 7.62 % | 8.93 % | 8.27 % | 8.21 % | 7.13 % |
| 0.44 | 9.16 % | 9.06 % | 7.53 % | 9.16 % | 8.17 % | 8.41 % | 7.06 % |
| 0.46 | 9.63 % | 8.84 % | 7.34 % | 9.61 % | 7.95 % | 8.81 % | 6.93 % |
| 1 (whole swing) | 22.35 % | 2.69 % | 2.34 % | | | | |

The fan-out path's worst row rises with the share (its ramp-fed first stage, out1 on a rising
input) and the fan-out chain's falls, so 0.44 is where the larger of the two is least (9.16 %).
The FO4 chain and the buffered met2 path were not used to choose it and hold at 7.53 % and
5.82 % (rc, CAP-2).

## Peers (REL-10, PEER-1, CHARLIB-1)

The Resizer's `rsz::find_buffer_max_wire_length` with OLRA's rc Liberty and fitted r and c
(run REL-10), beside OLRA's ngspice L_s (rc, tt) at the Resizer's own input slews, in um. Only rows with
neither flag (the Resizer past the driver's last table load, OLRA's L_s past L_cap or L_slew)
are shown; all 144 are in `reports/peers_release.csv`.

| cell | layer | Resizer fresh | OLRA L_s at 1 ps (bracket) | error | Resizer after | OLRA L_s at its target slews (bracket) | error |
|---|---|---|---|---|---|---|---|
| inv_1 | li1 | 196 | 194 (15.4 %) | +1.0 % | 240 | 242 (3.1 %) | -0.9 % |
| clkbuf_4 | li1 | 319 | 314 (3.4 %) | +1.5 % | 345 | 334 (0.8 %) | +3.1 % |
| clkbuf_4 | met1 | 3,167 | 3,175 (1.7 %) | -0.3 % | 3,707 | 3,709 (1.4 %) | -0.1 % |
| clkbuf_4 | met2 | 3,290 | 3,292 (1.7 %) | -0.1 % | 3,854 | 3,845 (1.4 %) | +0.2 % |
| buf_8 | li1 | 280 | 268 (6.9 %) | +4.2 % | 308 | 300 (0.8 %) | +2.7 % |
| buf_8 | met1 | 2,482 | 2,850 (0.7 %) | -12.9 % | 3,022 | 3,031 (2.8 %) | -0.3 % |
| buf_8 | met2 | 2,580 | 2,961 (3.4 %) | -12.9 % | 3,145 | 3,149 (0.8 %) | -0.1 % |
| buf_8 | met3 | 6,267 | 6,299 (1.7 %) | -0.5 % | 7,772 | 7,778 (2.8 %) | -0.1 % |
| buf_8 | met4 | 6,687 | 6,655 (1.7 %) | +0.5 % | 8,262 | 8,276 (1.4 %) | -0.2 % |

After `rsz::find_max_wire_length` the Resizer reads its tables inside their slew range and
lands within 1 % of OLRA's L_s on metal. In a fresh session it reads them at 0 ps, below their
first index, and buf_8 on met1 and met2 comes out 12.9 % short. The kit's Liberty with techlef r
and c gives clkbuf_4 and buf_8 on metal within 1.7 % after, and setRC.tcl's wires (c of a wire
among neighbours) 16.6 to 38.3 % shorter than OLRA's isolated route (run PEER-1). CharLib did not run as
published (CHARLIB-1).

## Figures that signoff does not re-simulate tightly (tests; each names its run)

- **fall_power at inv_1's largest load (plain, 0.181 pF):** −1.43 to −1.26 fJ. C x V^2 is
  0.587 pJ, so the bound of 1 % of C x V^2 holds. The value is negative because the rising input
  couples charge into VPWR.
- **rise_power at one point:** a separate ngspice deck integrates the supply energy. It agrees with
  rise_power + C x V^2 + leakage x window within 2 %. cell_fall and leakage also each agree with
  a separate deck at one point, within 1 %. At one grid point the charge into pin A over each
  edge and until it crosses 0.9 V agrees with a separate deck within 2 %
  (`tests/test_sessions.py`).
- **Route R and C (CI-4):** `tests/test_routes.py` extracts met2_1000um with the real Magic and
  compares it with a hand calculation from the Magic tech file's own values. R is 0.125 ohm/sq x
  999.93 um / 0.14 um = 892.80 ohm, because the label B sits 0.07 um inside the far end. C is
  17.5 aF/um^2 x 0.14 x 1000 + 37.76 aF/um x 2 x 1000.14 um = 77.98 fF. Both agree within 0.01 %.
- **OpenSTA's pi1 wire delay (FAN-3):** `tests/test_spef.py` writes a pi1 of a uniform 1 kohm,
  100 fF wire (C_far = 50 fF) and times `sta/stage.tcl` with the rc Liberty sample. OpenSTA gives
  51.932 ps (u2/A rising) and 50.934 ps (falling). R_path x (C_far + the pin's rise or fall
  capacitance) gives 52.245 and 51.926 ps. These are -0.6 % and -1.9 %, and the test bound is 3 %.
- **Stage delay against OLRA's Liberty (FAN-3):** `tests/test_built.py` takes inv_1 driving 30 um
  of met5 (2.759 fF) into an inv_1 in the wire check. Its delays are 42.98 ps (receiver input
  falling) and 77.18 ps (rising). The rc tt Liberty, interpolated at 50 ps and the wire plus the
  pin's capacitance for that edge, gives 42.91 and 77.76 ps. These are +0.2 % and -0.7 %, and the
  test bound is 5 %.
- **Receiver slew in the wire check (W-2):** `tests/test_built.py` writes its own deck of buf_8
  driving the pi1 model of 150 um of li1 into an inv_1 loaded by an inv_1, with one rising
  input. It gives a receiver-input slew of 158.646 ps and a stage delay of 160.833 ps, against
  the check's 158.661 and 160.835 ps (-0.01 % and -0.002 %), with a test bound of 1 %.
- **The path's first stage (PATH-1):** `tests/test_path_built.py` simulates clkbuf_4 driving
  the 100-segment met2_1000um net into a buf_8, whose output carries the route's C as one
  capacitor, in a deck of its own. It gives 298.944 ps rising and 284.317 ps falling at u1/A,
  against the path deck's 298.936 and 284.294 ps (+0.003 % and +0.008 %, test bound 1 %).
- **The fan-out path's first stage (FAN-3):** `tests/test_fanout_built.py` interpolates inv_1's
  written cell_fall and cell_rise at 50 ps and the six pins' capacitance for the edge, and gets
  OpenSTA's arrival at out1 within 0.5 % in every variant. Its own deck of inv_1 driving the five
  buf_8 and the inv_1 (rc, rising input) gives the flow's ngspice arrival within 0.5 %.
- **The path's SDF (PATH-1):** OpenSTA reads each SDF it wrote back in place of the SPEF and
  times the path within 0.00011 % of the SPEF's timing (bound 0.1 %). An SDF without its
  INTERCONNECT lines misses that bound (`tests/test_path_built.py`).
- **Session memory (design review B4):** peak resident size with `destroy all` is 79.9 MB at 20
  points and 79.8 MB at 200. Without it, 95.3 MB at 20 points and 114.0 MB at 40. These sizes come
  from `_session_peak_mb` of `tests/test_sessions.py`, run once at commit 33e248d. Measured again
  under GNU time at commit 5f77284 they are 79.8, 79.9, 95.3 and 113.9 MB. ngspice now runs
  under GNU time because a process forked straight from pytest starts its peak at pytest's own
  size. With klayout and scipy loaded that is 133 MB. That hid the growth in a clean-clone run at
  commit 4b23c34, whose memory test failed, so it was not counted as a CI run.

## Not run

- Corners ss and ff, for every step (`signoff/pending` rows `olra:corners:ss` and
  `olra:corners:ff`).
- CharLib, and the Resizer on nand3_2, mux2i_1 and a22oi_1 (`olra:peers`).
- The rc variant with supply-net R kept (`olra:extract:rc_supply`).
- The job list on Dask (`olra:jobs:dask`).
- Drive distance of every cell in c and plain, and of a22oi_1, in CI. The release runs them
  (REL-8), so no pending row stands for this.
