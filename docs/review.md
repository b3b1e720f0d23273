# OLRA review table

One row per finding of the plan's design review (OLRA design review, the table of findings). Each
row names what in the project stands for it now: a test, a run, or the `signoff/pending` row that
holds it while its part is not built. "Test" means a pytest case that CI runs; "run" means a
command whose output is quoted in `reports/summary.md` with its commit.

| id | finding, in short | what stands for it now |
|---|---|---|
| L1 | Tool faults of Magic are hard errors; a planted fault zeroes R after a good extraction, never trips them | Cells: `tests/test_extract.py` runs a fake `magic` for a non-zero exit, a crash, a hang past the time-out, "Nets extracted: 0" with exit 0, no `.res.ext`, no device, no R, no C; each raises naming the cell. Routes: `tests/test_routes.py` runs a fake `magic` for the same faults and for no `.ext`, no `resist` line, A and B not joined, no C, a net on another layer, two nets and coupling C; each raises naming the route. `tests/faults/drop_wire_r.patch` zeroes R in `olra layers`, after the extraction; its signoff build is `olra layers` only (run CI-4 of `reports/summary.md`: `signoff run signoff/wires.toml`, faults 3 of 3). A route with a port at both ends crashed Magic 8.3.629 (SIGSEGV in `extresist`), not only with five labels; the routes carry a port at A and a plain label at B (README, Routes and layers) |
| O1, L2 | The path is timed with the tt Liberty of each delivered variant | The delivered list is built: `olra/delivered.toml` (tests `tests/test_delivered.py`). The path is not built: row `olra:path` |
| O1, L3 | `intrinsic_kit` bounded as the kit median; a pair that misses is left out and listed | The same left-out rule is built for the Liberty: rc tt delivers inv_1 and leaves nand3_2 out (11.309 %), row `cells-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present`. Intrinsic delay is not built: row `olra:intrinsic` (its rule is in the row) |
| O2, L3 | Benches read `SIGNOFF_CORNER`; the path runs at tt only | The `layers` bench says `no_corners` (route extraction has no process corner). The `wires` bench reads `SIGNOFF_CORNER` and fails when it is not the corner its stage was simulated at (tt, the only corner of `signoff/wires.toml`); test `tests/test_wires.py::test_bench_at_another_corner_fails`. The intrinsic and path benches are not built: rows `olra:intrinsic`, `olra:path` |
| L4 | `plain` is its own configuration with no `netlist` key | `signoff/plain.toml` has no `netlist` key; `make test` runs `signoff run signoff/plain.toml` (run: SIGNOFF PASS, `reports/summary.md`) |
| O3 | `drop_wire_r` targets `layer_r_met2`, which reads the long routes against the kit | `olra/layers.py` judges the slope and each route of 2000 um and longer against the techlef nom; `signoff/wires.toml` names `drop_wire_r` with `fails = "spec:layer_r_met2"` and one `[[fault]]` each for `swap_m1_m4_r` and `c_x1000` (run CI-4 of `reports/summary.md`: faults 3 of 3 caught). `tests/test_layers.py` checks that each patch says it is a deliberate test bug, applies to a copy, and is named in `signoff/wires.toml`. The wire check keeps the extracted reference: each check route's own R and C as 100 segments (`olra/wires.py` `check_points`) |
| O4 | The load's C x V^2 is subtracted only on the output-rise edge | Tests: `tests/test_tables.py` (hand numbers on a made-up arc: rise_power less C x V^2, fall_power not); `tests/test_sessions.py::test_fall_power_at_largest_load_is_far_below_cv2` (inv_1 at 0.181 pF: fall_power within 1 % of C x V^2 = 0.587 pJ of zero); `tests/test_sessions.py::test_rise_power_is_supply_energy_less_cv2_and_leakage` (a separate ngspice deck integrates the supply energy at one point, within 2 %) |
| O5 | Beside L_d: stage delay, wire share, C(L_d) / max_capacitance, and L_x | Not built: rows `olra:drive_distance`, `olra:crossover` |
| L5 | The step-delay invariant is scaled to T_D = 1 ns with a stated resolution of 1e-3 | `olra/wires.py` `step_ratios`: each tree scaled to T_D = 1 ns at the measured node, a 0 to 1 V step of 1 ps, a 1 ps maximum step; `olra wires` writes t50 / T_D of every route's tree and of 12 random trees (seed 20261219, every leaf) to `build/report/step_delay.csv` and fails past 1 + 1e-3. Tests: `tests/test_wires.py::test_step_delay_of_one_rc_is_ln2_elmore` (one RC gives ln 2 within 0.2 %, the 100-segment line 0.7555), `::test_random_trees_stay_within_elmore`, `::test_step_ratio_just_past_the_resolution_fails` (1.001 passes, 1.0011 fails); `tests/test_built.py::test_step_delay_report_covers_every_route_within_elmore` (run CI-5 of `reports/summary.md`) |
| L (aside) | floor(G x s) in exact decimal arithmetic | `olra/metrics.py` `clock_hops` (Decimal); `tests/test_metrics.py` shows int(100 x 0.29) = 28 and clock_hops(100, 0.29) = 29. The reach step that uses it is not built: row `olra:reach` |
| B1 | One transient carries both edges; signoff's own run time is measured | `olra/decks/cell.sp` and `olra/measure.py` (`arc_meas`: d1/t1 on the rising input, d2/t2 on the falling one, in one transient); `tests/test_measure.py`. Signoff's run time of each configuration: `reports/summary.md` |
| B2 | Faults live in `signoff/wires.toml`, each build remakes only what its patch touches | The three layer faults are in `signoff/wires.toml` with `build = ".venv/bin/python -m olra layers"`, which reads the route extraction on disk (run CI-4 of `reports/summary.md`: the three faults took 12 s). `pi_c_far` is in `signoff/wires.toml` with `build = "olra reduce && olra wires"`, which reads the route extraction and the layer fit on disk (run CI-5 of `reports/summary.md`: caught by `spec:wires_pi1_met2` at 33.67 %) |
| B3 | Variant-independent benches run once, in `signoff/wires.toml` | The `layers` bench is in `signoff/wires.toml` with `no_corners`; `make signoff` runs that configuration once, whatever the cell variants. The `wires` bench is in the same configuration and runs at its one corner, tt. The path bench is not built: row `olra:path` |
| B4 | `destroy all` after each point; workers = min(nproc, free memory / 2 GB) | `olra/spice.py` `point_block` ends each point with `destroy all`. Tests: `tests/test_sessions.py::test_session_memory_is_flat_over_200_points` (peak resident size of a 200-point session within 5 MB of a 20-point one) and `::test_session_memory_grows_without_destroy` (the same without `destroy all` grows past 5 MB in 40 points); `tests/test_jobs.py` (workers take the least of nproc, memory and `OLRA_WORKERS`). The wire check's stage sessions use the same `point_block`, so each point also ends with `destroy all` |
| B5 | Each transient's stop time and maximum step follow the expected delay | `olra/measure.py` `sizing` (window 10 expected delays, step 1/200 of one); `tests/test_measure.py` (hand numbers); an output not settled at its window's end fails the point (`check_settled`). The wire check (`olra/wires.py` `timing`): window 10 and step 1/200 of the expected delay, which counts the slowest wire network's own Elmore delay, so a long li1 wire costs about as many steps as a short met5 one (run CI-5, inv_1: li1 at 7000 um ran 2.45 us at a 0.61 ns maximum step, met5 at 30 um 4.56 ns at 1.09 ps, both about 4,000 maximum steps). Every copy's receiver input must sit within 0.2 % of its rail at each window's end, or the point fails. With a maximum step five times finer (1/1000 of the expected delay) the stage delays and slews agreed within 0.05 % (buf_8 on li1 and met5 at 40, 640 and 5120 um; a run before commit 539ff58, whose settle check was then 5 %). A window of 5 expected delays moved the buf_8 li1 delay at 5120 um by 1.3 % and its elmore error from -8.3 % to -10.8 %, which is why the window stays at 10 and the settle check is tight |
