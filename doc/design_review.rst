OLRA review table
=================

This is the project's one review table. Every case that a review of the plan or of a change
found is listed here with its severity, the fix or the reason there is none, and the test, run
or ``signoff/pending`` row that covers it. Severity says how badly the case would break a result
if it were left unfixed: high for a wrong or missing table, SPEF or report figure or a broken CI
budget, medium for a gate that would fail on its own or a figure that would mislead, and low for
a small error at a few points.

Runs are those of the summary report and section numbers are those of the architecture. A
figure in a failing case that names no run is the review's own. A part that is not built yet is
held by its ``signoff/pending`` row until it lands with its test.

.. list-table::
   :header-rows: 1
   :widths: 7 6 27 27 25 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - review
   * - L1
     - high
     - Written as "skip extresist", ``drop_wire_r`` trips the plan's own rule that no R is an
       error, so the fault's build crashes and signoff counts the crash as no catch. A clean
       Magic run with plain end labels also gave "Nets extracted: 0" with exit 0 and no
       ``resist`` line.
     - Tool faults (non-zero exit, "Nets extracted: 0", no ``.res.ext``) stay hard errors. The
       patch zeroes route R after a good extraction and its build runs ``olra layers`` only
       (the architecture, sections 4.2 and 7). Routes carry a port at A and a plain label at B,
       because a port at both ends crashed Magic 8.3.629 in ``extresist``.
     - ``tests/test_extract.py`` runs a fake ``magic`` for each fault (``test_fake_exit_nonzero``,
       ``test_fake_crash``, ``test_fake_hang_times_out``, ``test_fake_nets_extracted_zero``,
       ``test_fake_no_res_ext`` and the missing device, R and C cases), and
       ``tests/test_routes.py::test_fake_tool_faults`` does the same for routes.
       ``tests/faults/drop_wire_r.patch`` was caught in run CI-4 (faults 3 of 3).
     - plan
   * - O1, L2
     - high
     - The path times OLRA's rc tt Liberty, but rc at tt may be left out for missing the 10 %
       kit median (inv_1 rc measured 15.8 %). The path then has no Liberty, and its gate may not
       stand as pending.
     - The path is timed with the tt Liberty of each delivered variant (rc first, c where rc is
       left out), and ngspice runs that variant's netlists (the architecture, section 4.8).
     - The delivered list is built in ``olra/delivered.toml``
       (``tests/test_delivered.py::test_committed_list``). The path takes its variant from it
       (``tests/test_path.py::test_variant_is_rc_first_then_c``, run PATH-1 on rc).
     - plan
   * - O1, L3
     - high
     - ``intrinsic_kit`` on rc has falls within 4 % of the kit and rises 26 to 39 % slow, so
       the mean of rise and fall lies 15 to 20 % off, past 10 % at tt.
     - It is bounded as signoff bounds the kit median (median over cells and edges, 10 %
       extracted). A variant and corner that misses is left out of the delivered reach results
       and listed with its median. A second check against OLRA's own Liberty at 5 % catches a
       factor of 2 or a swapped edge (the architecture, sections 4.7 and 5).
     - The same left-out rule is built for the Liberty. rc at tt delivers inv_1 and leaves
       nand3_2 out (10.888 % in run CI-7, 11.309 % in run CI-1), row
       ``cells-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present``. Intrinsic delay is not built,
       and its row ``olra:intrinsic`` carries the rule.
     - plan
   * - O2, L3
     - high
     - Benches run at every corner with that corner's models, but the path and intrinsic checks
       were tied to the tt Liberty. At ss, buf_8 ``cell_rise`` is 1.74 x tt, so they would miss
       by 40 to 70 %, or a bench that ignored the header would repeat the tt figure in the ss
       rows.
     - Benches read ``SIGNOFF_CORNER`` and use that corner's Liberty, OLRA's and the kit's. The
       path runs at tt only, with the reason, and corner-free benches say ``no_corners`` (the
       architecture, sections 4.8 and 5).
     - ``tests/test_wires.py::test_bench_at_another_corner_fails`` (the ``wires`` bench and its
       one corner, tt). The ``layers`` bench says ``no_corners`` in ``signoff/wires.toml``. The
       path's row runs at tt only, with its reason, and its bench fails at another corner
       (``tests/test_path.py::test_figure_at_another_corner_fails``).
     - plan
   * - L4, O1
     - medium
     - ``netlist = "build/extract/$variant/{cell}.spice"`` cannot be removed for
       ``-D variant=plain``. ``build/extract/plain/`` is never written, so that run fails on a
       missing file.
     - ``plain`` is its own configuration, ``signoff/plain.toml``, with no ``netlist`` key and
       its own locked limits file (the architecture, section 8).
     - ``signoff/plain.toml`` has no ``netlist`` key and ``make test`` runs it. Run CI-9 ended
       it SIGNOFF PASS.
     - plan
   * - O3
     - medium
     - ``path_met2`` and the wire rows compare extraction with the same extraction, so
       ``drop_wire_r`` passes them and only the kit comparison sees it. Signoff also needs one
       named ``[[fault]]`` for each row it targets.
     - The fault targets ``layer_r_met2``, which reads every route of 2000 um and longer on its
       own against the kit, and each fault has its own ``[[fault]]`` (the architecture, sections
       4.3 and 7). The wire check keeps its extracted reference because it judges reduction, not
       extraction. Building the long wire references from the kit's sheet resistance was not
       taken, because the kit comparison already judges the extraction at those lengths.
     - ``olra/wires/layers.py`` judges the slope and each long route against the techlef nom.
       ``drop_wire_r`` (``fails = "spec:layer_r_met2"``), ``swap_m1_m4_r`` and ``c_x1000`` were
       caught 3 of 3 in run CI-4. ``tests/test_layers.py::test_fault_says_so_and_applies_to_a_copy``
       and ``tests/test_layers.py::test_faults_are_named_in_wires_toml``. The wire check's
       reference is each route's own R and C as 100 segments (``olra/wires/stage.py``
       ``check_points``).
     - plan
   * - O4
     - high
     - ``internal_power`` took the load's C x V^2 off both edges. VPWR does not charge the load
       on the output fall, so ``fall_power`` reads about -0.59 pJ at 0.181 pF, far past
       signoff's factor of 1.35.
     - C x V^2 comes off only the edge on which VPWR charges the load (the architecture,
       section 4.4). It is taken as vdd times the charge measured into the load over that
       edge's window, so that the two integrals' errors cancel at large loads (run CI-13).
     - ``tests/test_tables.py::test_load_energy_comes_off_rise_power_only``,
       ``tests/test_tables.py::test_rise_power_takes_off_the_charge_measured_into_the_load``,
       ``tests/test_sessions.py::test_fall_power_at_largest_load_is_far_below_cv2`` (inv_1 at
       0.181 pF, within 1 % of C x V^2 = 0.587 pJ of zero) and
       ``tests/test_sessions.py::test_rise_power_is_supply_energy_less_cv2_and_leakage`` (a
       separate deck's supply energy, within 2 %).
     - plan
   * - O5
     - medium
     - At the drive distance the gate, not the wire, still sets the delay. mux2i_1 S on met1
       gives L_d of about 1.65 mm and 140 fF, twice its ``max_capacitance`` of 68.7 fF, with a
       loaded ``cell_rise`` near 1 ns against t_w = 110 ps.
     - L_d keeps the paper's definition. Beside it stand the stage delay, the wire's share,
       C(L_d) / ``max_capacitance`` (flagged past 1) and the crossover length L_x at which the
       wire delay equals the loaded gate delay (the architecture, section 4.7).
     - Not built, rows ``olra:drive_distance`` and ``olra:crossover``.
     - plan
   * - L5
     - medium
     - The invariant that the 50 % delay is at most the Elmore delay flips on solver noise.
       met5 at 20 um has T_D of about 0.33 fs, and with a ramp the 50 % delay tends to T_D
       itself.
     - Each tree is scaled to T_D = 1 ns and driven by a 1 ps step with a 1 ps maximum step.
       t50 / T_D is reported, and 1 + 1e-3 is the stated resolution (the architecture,
       section 4.5).
     - ``olra/wires/step.py`` ``step_ratios`` writes t50 / T_D of every route tree and of 12 random
       trees (seed 20261219) and fails past 1 + 1e-3.
       ``tests/test_wires.py::test_step_delay_of_one_rc_is_ln2_elmore``,
       ``tests/test_wires.py::test_random_trees_stay_within_elmore``,
       ``tests/test_wires.py::test_step_ratio_just_past_the_resolution_fails`` and
       ``tests/test_built.py::test_step_delay_report_covers_every_route_within_elmore``. In run
       CI-5 every route tree gave 0.7575.
     - plan
   * - L (aside)
     - low
     - floor(G x s) in binary floats gives 28 for G = 100 and s = 0.29.
     - Exact decimal arithmetic, with that case as a test (the architecture, section 4.7).
     - ``olra/wires/metrics.py`` ``clock_hops``, which ``olra reach`` uses,
       ``tests/test_metrics.py::test_clock_hops_where_binary_floats_fall_one_short`` and
       ``tests/test_reach.py`` (100 x 0.29 and 30 x 0.1 through the command's own functions,
       and just past each).
     - plan
   * - B1
     - high
     - Three variants at three corners make 21,168 transients at 7 x 7, about 39 minutes on 2
       cores before signoff. A 13 x 13 grid alone would pass 120 minutes.
     - rc runs at tt, ss and ff, c and plain at tt only. One transient carries both edges.
       Signoff's own re-simulation is measured before corners are added (the architecture,
       sections 4.4 and 10).
     - ``olra/core/measure.py`` ``arc_meas`` measures both edges in one transient
       (``tests/test_measure.py::test_arc_meas_negative_unate_edge_1_is_the_output_fall``).
       Each cell configuration of signoff took about 7 s wall in run CI-1. Corners ss and ff
       are not built, rows ``olra:corners:ss`` and ``olra:corners:ff``.
     - plan
   * - B2
     - high
     - The faults sat in the variant configuration, so CI ran each of the four three times, and
       each run rebuilt extraction and Liberty. That takes hours.
     - Every fault lives in ``signoff/wires.toml`` and runs once. Each ``build`` remakes only
       what its patch touches, from the extraction on disk (the architecture, sections 7 and 8).
     - The three layer faults build with ``olra layers`` only (run CI-4, faults 3 of 3, the
       configuration in 12 s). ``pi_c_far`` builds with ``olra reduce && olra wires`` and was
       caught by ``spec:wires_pi1_met2`` at 33.67 % in run CI-5 and at 9.69 % in run W-2.
       ``tests/test_layers.py::test_faults_are_named_in_wires_toml``.
     - plan
   * - B3
     - medium
     - The variant-independent benches (layers, wires, path) ran once for each corner and
       variant. That is nine times, about 12 minutes on 2 cores.
     - They live in ``signoff/wires.toml``. The layer rows say ``no_corners`` and the path runs
       at tt (the architecture, section 8).
     - ``make signoff`` runs ``signoff/wires.toml`` once whatever the cell variants, with
       ``layers`` as ``no_corners`` and ``wires`` at tt (run CI-9, spec 48 of 48 and faults 4
       of 4 in 503 s). The path's row joined it at tt (run PATH-1, spec 49 of 49 and faults 6
       of 6).
     - plan
   * - B4
     - high
     - A looped ngspice session keeps every plot, 0.52 MB a transient on plain inv_1 and 21 MB
       on a 100-segment stage (2.15 GB after 100). Eight workers would pass 24 GiB.
     - ``destroy all`` after each measurement, and workers = min(nproc, free memory / 2 GB)
       (the architecture, sections 4.4 and 10).
     - ``olra/core/spice.py`` ``point_block`` ends every point of the cell and wire sessions with
       ``destroy all``. ``tests/test_sessions.py::test_session_memory_is_flat_over_200_points``
       (a 200-point session within 5 MB of a 20-point one),
       ``tests/test_sessions.py::test_session_memory_grows_without_destroy`` and
       ``tests/test_jobs.py::test_workers_takes_the_minimum``.
     - plan
   * - B5
     - medium
     - Cost grows with L^2. li1 at 7000 um has RC of about 324 ns, so at a 1 ps step one
       transient takes about 97 s and 1 GB.
     - Each transient's stop time and maximum step follow the net's expected delay (the
       architecture, section 4.4). The window is 10 expected delays and the step 1/200 of one.
       A window of 5 moved the buf_8 elmore error on li1 at 5120 um from -8.3 % to -10.8 % in
       a run before commit 539ff58, so the window stays at 10.
     - ``olra/core/measure.py`` ``sizing`` with
       ``tests/test_measure.py::test_sizing_follows_the_expected_delay``, and
       ``tests/test_measure.py::test_output_6_percent_off_the_rail_fails`` for a point not
       settled at its window's end. The wire check's ``timing`` in ``olra/wires/stage.py`` counts the
       wire's own Elmore delay. In run CI-5 (inv_1) li1 at 7000 um ran 2.45 us at a 0.61 ns
       maximum step and met5 at 30 um ran 4.56 ns at 1.09 ps, both about 4,000 steps.
     - plan
   * - case 1
     - high
     - On a wire-dominated stage pi1 and elmore keep R_path, C_tot and T_D, so they give
       0.5 ln 2 RC = 0.3466 RC where the distributed line gives 0.3788 RC (-8.5 %). No fit or
       extraction moves this. In run STUDY-1 (kit tt models at 25 degC, techlef nom r and c,
       inv_1 or buf_8 driving through a 50 ps ramp into an inv_1 loaded by an inv_1, the
       100-segment wire as reference) li1 at 7000 um gave pi1 -7.9 % (inv_1) and -8.4 %
       (buf_8) and elmore -8.5 %. elmore already missed at 100 um of li1 with inv_1 (-7.2 %),
       met1 and met2 missed too (elmore -15.8 % at 7000 um, inv_1), and pi3 stayed within
       1.02 %.
     - pi1 and elmore are judged at 5 % only up to a greatest length for each layer, kept in
       ``olra/wires_scope.toml``, and the SPEF writer refuses longer nets for them. pi3 covers
       every length (the architecture, section 4.6). The lengths first came from run S-1 on
       delay alone and are now run S-2's (row S1).
     - Run CI-5 judged every pair within its bound, and runs W-2 and CI-9 did so at S-2's
       lengths (spec 48 of 48).
       ``tests/test_built.py::test_spef_written_exactly_where_the_scope_allows_and_equals_its_model``
       and ``tests/test_wires.py::test_figures_judge_only_up_to_the_greatest_length``. Each
       pair's errors 10 % past its limit stand on rows ``olra:wires_scope:<model>/<layer>``.
     - plan, second
   * - case 2
     - medium
     - The intrinsic rows had no fixed list of the (variant, corner) pairs they judge, so a pair
       left out would leave them red, or skipped by the bench itself. In run CI-1 rc at tt lay
       11.164 % from the kit (inv_1 9.175 %, nand3_2 11.309 %) against 10 %.
     - A fixed, committed list of delivered pairs and cells, ``olra/delivered.toml``. rc at tt
       delivers inv_1 and leaves nand3_2 out, listed under its Liberty name with its measured
       error. The intrinsic rows will run on exactly the delivered pairs, and a pair left out
       will stand on ``signoff/pending`` with its measured intrinsic error.
     - ``tests/test_delivered.py::test_left_out_of_the_committed_list`` and
       ``tests/test_delivered.py::test_signoff_corners_name_the_delivered_pairs``. Row
       ``cells-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present`` (10.888 % in run CI-7).
       Intrinsic delay is not built, and its row ``olra:intrinsic`` carries the rule.
     - plan, second
   * - case 3
     - high
     - Signoff's ``arcs`` check samples one point between grid points in each table, and the
       first cells passed it (worst 4.45 % in run CI-1). Measured at every arithmetic midpoint
       of the kit's 7 x 7 grids, cell_fall missed 5 % and 2 ps at slow inputs and small loads,
       where the delay bends through zero. Plain inv_1 A->Y missed by -17.45 % (31.10 against
       37.68 ps at 1.075 ns and 2.45 fF), and every arc of the three variants by more than 5 %.
     - ``olra refine`` adds index points to each arc until every midpoint holds (the
       architecture, section 4.4). In run REF-2 each arc gained 1 to 11 points in 1 or 2 rounds,
       with the worst midpoint at -5.46 % (1.60 ps, c inv_1) and, above 40 ps, -3.99 % (plain
       nand3_2 B->Y). The grids are committed in ``olra/grids.toml`` with a digest of their
       inputs. A first digest over the netlist's text failed on a clean clone (run REF-1),
       because Magic writes C in another order from run to run and ``extresist`` prints some C a
       unit apart in the sixth digit. C is now written in a fixed order and summed with
       ``math.fsum``, the digest reads the topology, and each net's R and C are compared within
       1e-4.
     - Runs B-2 and CI-7 measured all 2120 midpoints of nand3_2 c again (worst -3.804 %, as in
       REF-2). ``tests/test_built.py::test_sample_midpoints_all_measured_and_holding``,
       ``tests/test_refine.py``,
       ``tests/test_grids.py::test_netlist_parts_ignore_element_order_and_names``,
       ``tests/test_grids.py::test_values_just_past_and_inside_the_tolerance_in_both_orders``
       and ``tests/test_extract.py::test_capacitors_written_in_one_order_whatever_magic_gave``.
     - plan, second
   * - R1
     - high
     - Refined grids add points where cell_fall bends through zero (inv_1 at 1.5 ns and
       0.5 fF). Sized from the table's own delay (about 0 ps), a transient would end before the
       input reaches 50 %. Sized from the output RC alone, the step falls to 25 fs, which is
       200,000 steps and about 19 s a point. With refined grids and five (variant, corner)
       pairs, characterisation alone passes the 2-core budget.
     - The built sizing already counts the ramp (half the ramp plus 0.69 x R x C), and the
       architecture, section 4.4, says so. Section 10 recounts with refined grids (18 minutes
       on 2 cores at tt) and runs ss and ff in CI on a fixed committed sample of cells, with the
       full set in ``make release``.
     - ``olra/core/measure.py`` ``sizing`` with
       ``tests/test_measure.py::test_sizing_follows_the_expected_delay`` and
       ``tests/test_measure.py::test_sizing_window_grows_with_load_and_slew``. On the refined
       grids ``olra characterise`` took 197 s (rc), 176 s (c) and 173 s (plain) on 2 cores in
       run CI-7. The corners and the CI sample are not built, rows ``olra:corners:ss``,
       ``olra:corners:ff`` and ``olra:ci_sample``.
     - plan after first cells
   * - R2
     - medium
     - The delivered list was described for each (variant, corner), but cells and arcs are left
       out one at a time. The intrinsic rows would look nand3_2 up in an rc tt Liberty that
       lacks it, and a left-out buf_8 arc would leave the path with no timing arc, a gate that
       may not stand as pending.
     - The list names pairs, left-out cells (``left_out``) and left-out arcs
       (``left_out_arcs``). Intrinsic, reach and path take their cells and arcs from it, and
       the path uses the first variant whose list holds every arc of clkbuf_4, buf_8 and inv_1
       (the architecture, sections 4.7 and 4.8).
     - ``olra/cells/delivered.py`` with
       ``tests/test_delivered.py::test_left_out_of_the_committed_list`` and
       ``tests/test_delivered.py::test_left_out_arcs_are_read_and_checked``. Intrinsic, reach
       and path take their cells from it (``tests/test_path.py::test_no_variant_fails``).
     - plan after first cells
   * - R3
     - medium
     - A cell or pair taken off the list is never measured again, so its pending figure can go
       stale, or stay listed after it would pass (inv_1 rc moved from 13.3 % to 9.175 % with one
       extraction fix).
     - Left-out cells and pairs are still built and measured in every CI run, as listed misses
       that do not fail CI. A test fails when the pending row's figure differs from the run by
       more than 0.1 point or when the cell now meets its bound (the architecture, section 4.7).
     - ``tests/test_left_out.py::test_left_out_rows_quote_this_runs_kit_median`` reads the kit
       median of the run that just ended (``build/report/kit_median.csv``), and
       ``tests/test_left_out.py::test_a_row_with_a_wrong_figure_fails`` shows a wrong figure
       failing. In run CI-9 the rc configuration stayed SIGNOFF OPEN on nand3_2's row only.
     - plan after first cells
   * - R4
     - high
     - The greatest lengths of pi1 and elmore fall between the set-B lengths (30, 150, 700,
       3000 and 7000 um), so lengths between the last pass and the limit are written but never
       simulated. On met2 the elmore limit may fall below the path's 1000 um segments, and the
       path's elmore timing would read a missing SPEF.
     - The wire check runs at each stated limit and 10 % past it, at lengths no fit has read,
       and judges at the limit. Each (model, layer) is listed with its error just past the
       limit. The path report will say where pi1 or elmore were not timed, and why (the
       architecture, sections 4.6 and 4.8).
     - ``tests/test_routes.py::test_limit_lengths_are_each_greatest_length_and_ten_percent_past``,
       ``tests/test_wires.py::test_no_run_past_the_greatest_length_fails`` and
       ``tests/test_built.py::test_every_greatest_length_stands_on_pending_with_the_run_figure``.
       Run W-2 judged every limit (spec 48 of 48). The path's report says elmore was not timed
       at 1000 um and why (``tests/test_path_built.py::test_report_holds_each_configuration``,
       run PATH-1).
     - plan after first cells
   * - R5
     - high
     - Committed grids carried no record of the netlist, models, corner and extraction options
       they were refined on. An extraction change or a new corner moves the zero crossing of
       cell_fall, and signoff's one midpoint in each table catches a bad table about 1 time in 8.
     - Each committed grid carries a digest of its inputs, and CI fails when a written table's
       grid was refined on other inputs (the architecture, section 4.4).
     - ``tests/test_grids.py::test_grid_refined_on_another_netlist_fails_naming_it``,
       ``tests/test_grids.py::test_grid_refined_on_another_model_section_fails``,
       ``tests/test_grids.py::test_digest_names_the_corner_and_the_extraction`` and
       ``tests/test_built.py::test_written_tables_stand_on_committed_grids_of_this_build``.
     - plan after first cells
   * - R6
     - low
     - Bilinear interpolation errs most near the arithmetic midpoint. Judged at the geometric
       midpoint of an interval of ratio 2.3, a point of 1.95 ps reads 2.04 ps at the arithmetic
       one.
     - Refinement judges at arithmetic midpoints (the architecture, section 4.4).
     - ``tests/test_refine.py::test_fine_interleaves_arithmetic_midpoints``.
     - plan after first cells
   * - W1
     - high
     - Six cells at tt in rc, c and plain, with bisections and the ss and ff sample, project to
       55 to 85 minutes on 2 cores (run CI-7 took 30.9 minutes with two cells), past the 45
       minutes that CI is kept under.
     - CI builds a committed sample with each part's measured 2-core cost, and a test
       recomputes the projection and fails above 45 minutes. a22oi_1 is built in the release
       only (the architecture, section 10).
     - ``olra/sample.toml`` with
       ``tests/test_sample.py::test_committed_list_fits_the_budget`` and
       ``tests/test_sample.py::test_projection_just_under_and_just_past_the_budget``. With five
       cells it projects 33.5 minutes on 2 cores, and run CI-14 took 35.3 minutes.
       The bisection and corner samples are not built, rows ``olra:drive_distance``,
       ``olra:corners:ss`` and ``olra:corners:ff``.
     - plan after wire models
   * - W2
     - high
     - The Resizer's buffer length is ``repair_clock_nets``' default and RSZ-0065's floor, not
       where ``repair_design`` splits signal nets. It moves with session state (inv_1 on met2
       1,627.5 um fresh, 2,512.1 um after ``rsz::find_max_wire_length``), and ``set_wire_rc``
       takes kOhm/um and pF/um.
     - Both session states are reported beside OLRA's ngspice L_s at the matching input slew.
       Units are converted, and explicit techlef r and c must reproduce the ``-layer`` figure
       (buf_8 met2 2,646.2 um) (the architecture, sections 4.7 and 9).
     - ``olra resizer`` and ``olra peers`` (``build/report/resizer.csv`` and ``peers.csv``),
       with ``tests/test_peers.py::test_the_script_gives_a_direct_runs_length`` and
       ``test_explicit_techlef_rc_in_liberty_units_gives_the_layer_figure``, and run PEER-1
       (``reports/peers_release.csv``).
     - plan after wire models
   * - W3
     - medium
     - ``rsz::find_buffer_max_wire_length`` crashes ``openroad`` (signal 11) on nand3_2,
       mux2i_1 and a22oi_1 on every layer, and one process loses every unwritten result.
     - One process for each (cell, Liberty), with each result written at once. The three cells
       stand as not run, with the crash, and a crash fails its row rather than skipping it (the
       architecture, section 9).
     - ``tests/test_peers.py::test_a_crash_is_a_failed_row_not_a_skip``,
       ``test_a_known_crash_stands_as_its_rows`` and run PEER-1. The three cells stand on
       ``signoff/pending`` row ``olra:peers``.
     - plan after wire models
   * - W4
     - medium
     - On met3 to met5 the Resizer's lengths lie past ``max_capacitance`` and past every table
       (inv_1 met5 10,586 um is 930 fF against tables that end at 0.1813 pF).
     - L_cap and L_slew stand beside L_s. An L_s past either is flagged and kept out of the
       headline table, and the report says where the Resizer read past a table (the
       architecture, sections 4.7 and 9).
     - ``olra/chain/drive.py`` (``l_cap_um``, ``l_slew_um`` and the flags ``l_d_past``, ``l_x_past`` and
       ``l_s_past``), ``tests/test_chain.py::test_a_length_past_l_cap_or_l_slew_is_flagged``,
       ``tests/test_chain_built.py::test_l_cap_of_each_row_is_the_liberty_limit_over_c`` and
       ``test_l_slew_point_again_in_a_deck_of_this_tests_own``; the headline table of the
       summary (run LX-3) and ``build/report/split_even.csv`` leave flagged rows out. The
       Resizer's rows carry ``past_load`` and ``olra_l_s_past``, and only rows with neither are
       headline rows (``tests/test_peers.py::test_report_sets_each_length_beside_olra``, run
       PEER-1).
     - plan after wire models
   * - W5
     - medium
     - One signoff configuration cannot judge both CI's sample and the release's whole set,
       because cells built only in the release fail ``present`` in CI.
     - CI configurations list the sample's cells and corners, and ``signoff/release/`` lists the
       whole set. Both include the same locked limits (the architecture, sections 8 and 10).
     - ``signoff/release/`` and ``make release`` (run REL-1: cells-release-rc open on nand3_2's
       row only, cells-release-c and plain-release SIGNOFF PASS), with
       ``tests/test_sample.py::test_ci_cells_are_the_default_cells_and_the_ci_configurations``,
       ``tests/test_sample.py::test_release_cells_are_those_of_every_release_configuration`` and
       ``tests/test_sample.py::test_release_configurations_are_the_ci_ones_under_build_release``.
     - plan after wire models
   * - S1
     - high
     - With the new rule in code but the old lengths in ``olra/wires_scope.toml``, 8 of the 12
       slew rows miss 5 % at the delay-only lengths (pi1 li1 +19.14 % at 320 um, run CI-5), and
       the pending rows carry no slew figure. Nothing ties the scope file to the study, which is
       not in CI.
     - The lengths are run S-2's. The study's table is committed as
       ``reports/wires_greatest.csv`` and a test requires the scope file to carry its
       ``greatest_um`` column. Each pending row quotes both errors 10 % past its limit.
     - ``tests/test_scope.py::test_scope_carries_the_study_greatest_lengths`` and
       ``tests/test_built.py::test_every_greatest_length_stands_on_pending_with_the_run_figure``.
       Run W-2 (spec 48 of 48).
     - slew-held scope change
   * - S2
     - medium
     - A limit that falls on the fit length 20 um (study length k = 2) makes the route
       generator refuse set L on every layer. A pair that misses already at 10 um gets 0 um,
       which the scope file cannot hold.
     - A fit length is never a greatest length, and the passing length before it stands. A pair
       at 0 um fails the scope test above and must leave the list by a commit with its pending
       row. No pair is shorter than 40 um in run S-2.
     - ``tests/test_wires.py::test_a_fit_length_is_never_the_greatest_length``.
     - slew-held scope change
   * - S3
     - medium
     - The study's reference is the fitted wire and the check's is the extracted route, so a
       pair can pass the study at its limit and miss in the check.
     - None in the rule. The check judges at every limit and fails CI on a miss, and the
       summary report sets the study and check figures side by side. The closest in run W-2 is
       elmore li1 at 80 um (-4.70 % delay, +4.75 % slew).
     - Spec rows ``wires_<model>_<layer>`` and ``slew_<model>_<layer>`` in every CI run.
     - slew-held scope change
   * - S4
     - medium
     - OpenSTA's default calculator (``dmp_ceff_elmore``) takes the load slew from a single
       Elmore pole, which pi1, elmore and the full wire share, so slew held in ngspice may cut
       lengths that OpenSTA would time well.
     - None. In run STA-1 the pi1 and pi3 nets of li1 at 320 um still give receiver slews 3.5
       to 4.8 % apart under the default calculator and 4.7 to 9.9 % apart under ``arnoldi``.
       OpenSTA's slews were not compared with ngspice.
     - Run STA-1.
     - slew-held scope change
   * - S5
     - low
     - The 12 slew rows are gates outside the locked limits, so an ordinary commit could ease
       them.
     - None here. They stand in ``signoff/wires.toml`` as the rows of later parts do, until the
       lock takes them over at a later review.
     - ``tests/test_pending.py::test_no_accuracy_gate_stands_on_the_list`` keeps them off
       ``signoff/pending``.
     - slew-held scope change
   * - I1
     - high
     - ``intrinsic_self`` sets the chain's t_int against tables characterised with a straight
       ramp. For nand3_2 (c, pin C) the Liberty gives 79.13 ps on the rise and 72.72 ps on the
       fall. The chain gives 88.40 and 66.63 ps. A ramp at the chain's slews gives 79.02 and
       73.14 ps into a 4.71 fF capacitor and 77.45 and 69.59 ps into the real next cells, and the
       real driver into the capacitor gives 89.92 and 70.30 ps. So the input edge's shape moves
       the rise by about 14 %, and the nonlinear load moves the fall by about 5 %. No change to
       the tables at their own points can clear this.
     - None in the check. The bound is the specification's, and the check is the one the plan
       defines. A cell that misses is left out of the written Liberty whole and listed with its
       figure (nand3_2 in c and plain, mux2i_1 in rc and c). A real cell's input edge in the
       characterisation, tried for C2, moved inv_1's own error past 5 %, so the tables stay on
       a ramp.
     - ``tests/test_left_out.py::test_intrinsic_rows_quote_this_runs_figure`` and the
       ``cells-*:liberty:...`` and ``plain:liberty:...`` rows of ``signoff/pending``. Runs
       CHAIN-1 and CHAIN-3.
     - intrinsic and drive change
   * - I2
     - high
     - Leaving out a single arc of a combinational cell leaves OpenSTA no path through that pin.
       This is an optimistic hole, worse than the 5.71 % miss of c mux2i_1's A0->Y that it would
       replace.
     - ``intrinsic_self`` leaves whole cells out, and ``olra/delivered.toml`` has no arc list
       for it. plain mux2i_1's S->Y, left out for its midpoint miss, keeps the hole, and its
       pending row says so.
     - ``tests/test_delivered.py::test_a_cell_left_out_twice_or_garbled_fails`` (an
       ``intrinsic_left_out_arcs`` key is refused) and the row
       ``olra:arcs:plain/tt/mux2i_1/S->Y``.
     - intrinsic and drive change
   * - I3
     - medium
     - The first chain took one side state for each pin, the slowest on the mean of rise and fall,
       and gave mux2i_1 (rc) an A0 fall 28.8 % slower in the Liberty than in the chain (run
       CHAIN-1). The next version took one state for each edge, but it picked the state at an
       estimated mean slew. For S rise that picked A0&!A1 (229.08 ps), where the Liberty's
       slowest at the measured 178 ps slew is !A0&A1 (232.79 ps).
     - Every side state of every pin has its own chain in the no-wire transient. For each pin
       and edge the slowest measured state is taken, as the Liberty takes the slowest state at
       each point. The bisection runs the slowest pin's chains only.
     - ``tests/test_chain.py::test_every_side_state_of_every_pin_has_a_chain`` and
       ``test_each_edge_takes_its_slowest_side_state``.
     - intrinsic and drive change
   * - I4
     - medium
     - ``intrinsic_kit`` was a median over every delivered pin, so multi-input cells counted
       three times. The plan takes the kit's tables of the pin whose t_int is the cell's.
     - The median is taken over the two edges of each delivered cell's slowest pin. ``olra
       intrinsic`` prints the median over every measured row beside it.
     - ``tests/test_chain.py::test_figures_take_the_largest_self_error_and_the_slowest_pins_median_kit_error``.
     - intrinsic and drive change
   * - I5
     - medium
     - The sample's chain sessions covered tt only. Once an ss or ff pair is delivered, the bench
       at that corner would find no chain result.
     - Every cell that CI characterises on a delivered pair, at any corner, must have a chain
       session in ``olra/sample.toml``.
     - ``tests/test_sample.py::test_committed_chain_sessions_bisect_inv_1_and_buf_8_on_the_first_delivered_pair``.
     - intrinsic and drive change
   * - I6
     - low
     - The bench took its cells from the written Liberty, so a cell missing from it for any other
       reason would drop out of the figures silently.
     - The bench takes the set's cells (``olra/sample.toml``, ``--set``) less those that
       ``olra/delivered.toml`` leaves out, and fails unless the Liberty holds exactly those.
     - ``tests/test_chain.py::test_bench_cells_are_the_sets_delivered_cells_and_the_liberty_holds_exactly_those``.
     - intrinsic and drive change
   * - I7
     - low
     - ``olra intrinsic`` rewrote a result without its bisection and left ``drive.csv`` stale,
       and ``olra drive`` rewrote ``intrinsic.csv`` with its own cells only.
     - Every chain command writes both reports from every result on disk. A result that ``olra
       intrinsic`` rewrites loses its bisection, and ``drive.csv`` then loses its rows.
     - ``tests/test_chain_built.py::test_drive_report_is_that_of_the_results_on_disk``.
     - intrinsic and drive change
   * - I8
     - low
     - The budget projection counted the chain step as its CPU over 2 cores, but buf_8's
       bisection is one session of 155 s in run CHAIN-3, longer than that share (145 s).
     - Each kind of session is projected as a step of its own, taking the longer of its CPU over
       the cores and its longest session. A regula falsi search would need fewer points, but the
       plan names bisection.
     - ``tests/test_sample.py::test_a_step_takes_its_longest_session_where_that_is_more``.
     - intrinsic and drive change
   * - I9
     - medium
     - A bisection chooses each length from the last result, which a batch deck written in
       advance can't do.
     - The chain session runs ngspice in pipe mode. The deck loads once, and each point's
       control lines are sent and read back to its end marker, with a time-out on each.
     - ``tests/test_session.py``.
     - intrinsic and drive change
   * - I10
     - low
     - With the characterisation's windows (10 weak-guess delays) and steps (1/200 of one), a
       buf_8 (rc) chain point took 14.6 s, too slow for CI.
     - The chain uses windows of 4 delays and steps of 1/100 of one, and checks each point's
       settling at 0.2 % of vdd. In run CHAIN-1 this moved t_int by at most 0.15 % and t_w by
       0.04 % from 400 steps a delay.
     - ``tests/test_chain.py::test_next_input_off_its_rail_just_past_the_bound_fails`` and
       ``tests/test_chain_built.py::test_l_d_point_again_with_200_segments_and_half_the_step``.
     - intrinsic and drive change
   * - I11
     - medium
     - x1 cells with a stack drive more weakly than the window's guess of 20 kohm. In the first
       drive step of run REL-4, mux2i_1's S and a22oi_1's A2 chains stood 0.4 to 0.9 % short of
       vdd at the end of the window on long wires (mux2i_1 rc at 6283 um of met1: 1.791 V), so
       the settling check stopped all six of their sessions.
     - With a wire, the window also holds ln(500) Elmore delays to the next cell's input, taken
       through the cell's own drive. That drive is the steepest delay-over-load slope of its
       characterisation over ln 2 (23.1 kohm for mux2i_1 rc, 10.7 kohm for inv_1 rc). CI's
       figures did not move at the digits printed (runs CHAIN-2 and CHAIN-3).
     - ``tests/test_chain.py::test_window_holds_settling_of_a_weak_drive`` and
       ``test_drive_resistance_takes_the_steepest_state_and_edge_in_either_order``. Run REL-4.
     - intrinsic and drive change
   * - D1
     - high
     - The proposal replaced the 5 % stage gate with a 10 % gate on each cell's three-stage chain
       timed whole by OpenSTA. Cell 1 is ramp-driven, so a stage error e shows as about 2e/3 on
       the path, and rise and fall errors of opposite sign cancel: nand3_2 c pin C (-10.49 % on
       its rise, run CHAIN-3) lands at -6.9 % or -1.5 % on the path, so the path gate would pass
       stage errors of 15 to 30 %.
     - The proposal was withdrawn. The 5 % stage gate on every delivered cell, pin and edge
       stands, and the cells that miss it stay out and listed.
     - ``signoff/cells.toml`` and ``signoff/plain.toml`` (spec row ``intrinsic_self``);
       ``tests/test_left_out.py::test_intrinsic_rows_quote_this_runs_figure``.
     - chain check proposal (withdrawn)
   * - D2
     - high
     - The cells back in the Liberty under the path gate would drop their pending rows, and a
       stretch row can hold none, so failing cases would be swapped for passing ones.
     - As D1: withdrawn.
     - As D1.
     - chain check proposal (withdrawn)
   * - D3
     - medium
     - The chain holds one side state in all three cells, while the written table is the slowest
       state at each point. For mux2i_1 rc A0 the fall in the state slowest on the mean is
       28.8 % faster than the table (run CHAIN-1), so which state is compared can decide pass or
       fail.
     - ``build/report/intrinsic.csv`` has a row for every side state and edge: its t_int,
       t_ramp, slew and load, its error against the Liberty and against that state's own
       characterised table at its point, and which state the characterisation finds slowest
       there. The gated row of each pin and edge is the state slowest in the chain, and the
       summary names each pin and edge where that is not the characterisation's slowest (run
       CHAIN-4).
     - ``tests/test_chain.py::test_each_edge_takes_its_slowest_side_state`` (the slowest state
       differing by edge, in both orders) and
       ``tests/test_chain_built.py::test_two_side_states_swapped_change_the_reported_state``.
     - chain check proposal (withdrawn)
   * - D4
     - medium
     - ``intrinsic_self`` was the only check of the chain's measured slew and load. Doubling the
       load moves inv_1's kit rows by about 30 %, but the six-row kit median stays under 5 %,
       and swapping nand3_2 c's input-rise and input-fall figures gives 9.8 %.
     - A test's own deck (its own instances, half the chain's step) measures t_int, the input
       slew the middle cell saw, its load and t_ramp again, and a chain result with rise and
       fall swapped must fail ``intrinsic_self``.
     - ``tests/test_chain_built.py::test_t_int_slew_load_and_t_ramp_again_in_a_deck_of_this_tests_own``
       (buf_8 rc A, both edges; nand3_2 c C rise) and
       ``test_rise_and_fall_swapped_fail_intrinsic_self_of_inv_1``.
     - chain check proposal (withdrawn)
   * - E4
     - medium
     - The three figures of a miss were each taken against a different denominator and did not
       add up: nand3_2 c C rise read -10.5 % gated, +2.1 % table, +14.1 % edge.
     - All three are taken against t_int, so that the table's own error at the chain's point,
       (Liberty - t_ramp) / t_int, and the edge's share, (t_ramp - t_int) / t_int, add up to the
       gated error, (Liberty - t_int) / t_int. Each ``intrinsic_self`` row of
       ``signoff/pending`` states all three from a named run.
     - ``tests/test_chain.py::test_error_parts_against_a_hand_calculation`` and
       ``test_parts_that_do_not_add_up_fail``; ``tests/test_left_out.py::test_every_row_of_the_report_adds_up``,
       ``test_a_row_whose_parts_do_not_add_up_fails`` and
       ``test_an_intrinsic_rows_parts_within_a_tenth_of_a_point_hold``.
     - two-input cells and edge share
   * - E1
     - high
     - ABC takes each pin's delay from its timing group at zero load and a middle slew. Every arc
       that plain held gave a positive delay there, but mux2i_1's S pin had no timing group
       (its S->Y arc was left out), gave 0 and tripped ABC's ``Delay > 0`` assertion. The pending
       row blamed negative table entries, and a left-out arc of a new cell would break rc the
       same way.
     - A cell with a left-out arc leaves the Liberty whole, as a cell that misses the chain check
       does (``olra.delivered.left_out``); plain mux2i_1 stands on the list as a cell with its
       arc's figure. With mux2i_1 in a copy of the plain Liberty ABC stopped on the assertion,
       and without it on "Library with only 2 cell classes" (run ABC-1).
     - ``tests/test_yosys_map.py::test_a_pin_without_a_timing_group_fails``,
       ``tests/test_delivered.py::test_each_check_has_its_own_list_and_a_cell_with_an_arc_out_leaves_whole``
       and ``tests/test_pending.py::test_arc_rows_catch_a_missing_a_stale_and_a_wrong_row``.
     - two-input cells and edge share
   * - E2
     - high
     - The projection ran 2 minutes short of a real 2-core run (39.3 against 41.4 min in
       CI-18), and the two cells, six chain sessions and ``t_ramp`` add 4 to 6 minutes, so the
       45-minute test could pass while a real run lands at 45.5 to 47.5.
     - CI's sample gains nor2_1 and, because nor2_1 is left out of every variant, and2_2. Each
       session step's measured overrun (CI-18: characterise 115 s, the chain step 12 s) enters
       the projection as a part of its own. Past 45 minutes (45.34), buf_8's bisection (200.7 s
       of ngspice CPU in CHAIN-4) moved to the release. The clean 2-core run that followed
       (CI-21) took 48 min 53 s, and with its own costs the list projects 48.89 minutes, so the
       change does not land until the sample fits.
     - ``tests/test_sample.py::test_projection_with_each_steps_overrun_just_under_and_just_past``
       and ``test_committed_list_fits_the_budget``.
     - two-input cells and edge share
   * - E3
     - high
     - Making room by moving the CI builds of left-out cells to the release would take failing
       cases out of CI and contradict section 4.7.
     - Left-out cells (nand3_2, mux2i_1, nor2_1) stay in CI; only a passing part (buf_8's
       bisection) moved, with its measured cost.
     - ``olra/sample.toml`` (the release part's reason) and
       ``tests/test_sample.py::test_committed_chain_sessions_bisect_inv_1_on_the_first_delivered_pair``.
     - two-input cells and edge share
   * - E5
     - medium
     - The two cells' 3 % gaps were measured on plain netlists; inv_1 shows 3.2 % plain against
       5.1 % in c, so either may miss the 5 % gate in c.
     - Both cells were measured in rc, c and plain with the chain before the sample grew (run
       TWO-1): and2_2's edge share is -0.60 to -3.19 % and its gated error within 1.81 %;
       nor2_1's edge share is -0.01 to -3.09 %, but its B rise misses the gate on the table's own
       error at the chain's point (+6.60 to +8.25 %), so nor2_1 is left out of c and plain for
       ``intrinsic_self`` and of rc for the kit median (10.081 %), and listed.
     - ``tests/test_left_out.py`` (rows held to each build) and
       ``tests/test_chain.py::test_either_pin_of_nor2_1_is_picked_slowest_in_either_order``.
     - two-input cells and edge share
   * - E6
     - high
     - ``olra wires --layer met2`` wrote the report from every layer's session file on disk, so
       after a change to reduce or to the layer fit the other five layers were judged from
       sessions of the old models and passed. With every li1 pi1 model rewritten in the shape of
       ``pi_c_far``, the report came out byte for byte as before (``wires_pi1_li1`` 0.4997 %,
       where met2 gave 9.6858 % in run FLT-1).
     - A run of ``olra wires --layer`` writes the report and figures of its own layers only,
       and the bench prints the layers that the figures hold. A layer left out has no value, and
       signoff fails its rows ("no line ... was printed"). ``pi_c_far`` keeps its narrowed build:
       signoff simulates the fault's row alone, so met2's figures are all it reads. ``--study``
       with ``--layer`` is refused, because the greatest lengths take every layer.
     - ``tests/test_wires.py::test_bench_prints_the_layers_the_report_holds_and_fails_on_a_gap_in_one``,
       ``tests/test_cli.py::test_wires_study_of_one_layer_is_refused`` and run FLT-2.
     - CI budget measures
   * - E7
     - medium
     - The 41.87-minute projection stood on two runs measured apart (PYT-1, FLT-1) put in place
       of CI-21's parts, with a 188 s margin, while E2 saw the projection run 2 minutes short
       of a real run.
     - A clean 2-core run of the whole ``.ci/run`` confirms it before the change lands. CI-22
       was stopped because other runs shared the machine; CI-23 took 44 min 53 s, its
       characterisation 18 % slower than CI-21's, pytest 260 s and the wire faults 143 s. The
       next change's cost list takes its parts from CI-23.
     - run CI-23 and ``tests/test_sample.py::test_committed_list_fits_the_budget``.
     - CI budget measures
   * - E8
     - low
     - The layer of ``pi_c_far``'s build and the layer of the row it must fail are written in
       two places. A row moved to met3 with the build left on met2 fails the fault, loudly but
       confusingly.
     - A test holds each narrowed fault's build layer to the layer of its row.
     - ``tests/test_wires.py::test_a_fault_rebuilding_one_layer_fails_a_row_of_that_layer``.
     - CI budget measures
   * - E9
     - low
     - With the step-delay invariant in the sessions' pool, a failed invariant stopped
       ``olra wires`` after every session had been rewritten but before the report, so the last
       good run's figures stayed beside new sessions for a signoff run by hand.
     - ``olra wires`` removes the report and its figures before its pool starts.
     - ``tests/test_wires.py::test_a_failed_wire_run_leaves_no_figures``.
     - CI budget measures
   * - E10
     - low
     - ``olra wires --layer met2 --layer met2`` stopped on "two jobs share a name".
     - A layer given twice runs once.
     - ``tests/test_built.py::test_wires_of_one_layer_are_that_layers_sessions_only``.
     - CI budget measures
   * - E11
     - low
     - The rule that a skip fails was tested in one process only, while ``make pytest`` now runs
       two workers.
     - The test runs in one process and in two workers.
     - ``tests/test_conftest.py::test_a_skipped_test_fails_the_run``.
     - CI budget measures
   * - F1
     - medium
     - ``reach.csv`` carried L_x and L_s without their flags, and its reach stood on an L_d past
       L_cap (inv_1 met5: L_d 6826 um against L_cap 2064 um, reach 81.9 mm). The headline table
       that leaves flagged L_s out was written by hand in the summary only.
     - ``reach.csv`` carries ``l_s_input_slew_ps`` and the three flags of each row, and
       ``olra drive`` writes the headline itself (``build/report/split_even.csv``: the delivered
       rows whose L_s lies within L_cap and L_slew).
     - ``tests/test_reach.py::test_paper_figures_through_the_command`` (a flagged row keeps its
       flags) and ``tests/test_chain.py::test_headline_leaves_out_a_flagged_l_s_and_an_undelivered_row``.
     - crossover and split-even lengths
   * - F2
     - medium
     - L_s is measured at the table's 50 ps input only, while the Resizer takes its input slew
       from its session's target slews, and removing ``olra:split_even`` dropped the comparison
       that rows W2 to W4 ask for.
     - ``olra:peers`` now names the Resizer's runs and OLRA's L_s at their slews. The input slew
       is stored with each L_s (``l_s_input_slew_s``), ready for the peer step.
     - ``tests/test_chain.py::test_stage_ramps_put_each_target_slew_on_its_input_edge`` and
       runs LX-4 and PEER-1 (L_s at each of the Resizer's slew pairs).
     - crossover and split-even lengths
   * - F3
     - medium
     - The toy-session test passed with ``point`` still sending every chain's parameters to the
       lengths' deck, and with the second session never put in place, because CI runs no
       multi-chain bisection in ngspice.
     - The toy session refuses a parameter its deck lacks and a point after close, and the test
       counts the points of each session.
     - ``tests/test_chain_built.py::test_lengths_run_on_a_deck_of_the_slowest_pins_chains_alone``.
     - crossover and split-even lengths
   * - F4
     - medium
     - The projection rose to 42.49 minutes on a session measured on one core beside CI-22
       (LX-1), and the three new own decks add some 35 s of pytest CPU.
     - The change lands only after a clean 2-core run of this tree. CI-24 took 36 min 42 s,
       pytest 209 s with the new decks, and the chain step 184 s with inv_1's session at 87.8 s.
     - run CI-24 and ``tests/test_sample.py::test_committed_list_fits_the_budget``.
     - crossover and split-even lengths
   * - F5
     - low
     - For a multi-chain cell, L_d's target comes from the first deck and t_w from the lengths'
       deck, and one timestep serves every chain of a deck, so the two could differ.
     - The lengths' deck first runs a point with no wire, and its delays must lie within 0.5 %
       of the first deck's (``SESSION_TOL``); the gap is kept as ``lengths_deck_gap``.
     - run LX-2 (mux2i_1 rc met2: L_d as in REL-5) and the toy-session test.
     - crossover and split-even lengths
   * - F6
     - low
     - A search that stepped exactly onto the target stopped on "no bracket", because the
       bisection needs strict inequalities.
     - The search returns a step point that meets the target, as it does its start.
     - ``tests/test_chain.py::test_search_that_steps_onto_the_root_stops_there``.
     - crossover and split-even lengths
   * - F7
     - low
     - The review held that L_x can never lie below L_d, because the gate's delay with a wire
       would never fall below t_int, and proposed that ``olra drive`` fail on such a row. The
       release run found buf_8 on li1 with L_x below L_d in every variant (rc 122.9 against
       125.1 um, run REL-8): li1's r shields the driver from the next pin, and the gate's delay
       with the wire drops below t_int.
     - No failure: each row is marked ``l_x_below_l_d``, and the summary names the rows and
       the cause.
     - ``tests/test_chain.py::test_an_l_x_below_l_d_is_reported`` (just below, equal and just
       above) and run REL-8.
     - crossover and split-even lengths
   * - F8
     - low
     - The longest points (met5's L_x, some 365 mm, 32 pF on inv_1) were never simulated again.
     - The own deck checks L_x on met5 as well as met1.
     - ``tests/test_chain_built.py::test_l_x_point_again_in_a_deck_of_this_tests_own``.
     - crossover and split-even lengths
   * - F9
     - low
     - ``l_d_past`` takes L_cap of the wire alone and ``past_max_capacitance`` the wire and the
       next pin, and a slew derate applied the wrong way would pass a derate of 1.
     - The README says which counts the pin, and the far end's transition is one function
       tested with a derate of 0.5.
     - ``tests/test_chain.py::test_far_transition_is_the_worse_edge_over_the_derate``.
     - crossover and split-even lengths
   * - F10
     - low
     - With a die side below L_d, ``gates_reached`` exceeded what the die holds (inv_1 met5 on a
       5 mm die: 6.2 M gates against 3.3 M).
     - Given a die side, the region stops at the die.
     - ``tests/test_reach.py::test_gates_reached_on_a_die_smaller_than_the_region_stop_at_the_die``.
     - crossover and split-even lengths
   * - F11
     - medium
     - The last jobs of a step ran alone: in CI-23 the step-delay invariant started after every
       wire session and ran 51 s on one core, characterise overran its CPU over 2 workers by
       100 s, and the four signoff configurations ran one after another.
     - Jobs start heaviest first by a weight: the listed cost of a session or chain part in
       ``olra/sample.toml``, and for the wire check the seconds CI-23 measured. ``make signoff``
       runs the configurations two at a time, the longest first, each run's lines kept together
       (``make -O``). The overruns in the list stay those measured before the change.
     - ``tests/test_jobs.py::test_heavier_jobs_start_first_and_results_keep_the_list_order``
       (unequal weights in both orders), ``test_a_listed_session_weighs_its_cost_and_an_unlisted_one_nothing``
       and run CI-24, whose characterisation overran its sessions over 2 workers by 2 s.
     - crossover and split-even lengths
   * - F12
     - high
     - L_s taken from the ratio of the larger edge's delay at L to twice the larger edge's at
       L / 2 (the Resizer's form) is not monotonic where the larger edge changes between L / 2
       and L. nand3_2 rc on met2 read 0.9989 at 3128 um and 0.9986 at 3163 um, and the release
       run stopped on it for nand3_2 in rc and plain (run REL-7).
     - Each edge is searched on its own, and the worse edge is the one whose stage is slower at
       its own L_s, which is the Resizer's length wherever one edge is the slower at both L and
       L / 2. Both are reported (``l_s_rise_um``, ``l_s_fall_um``, ``l_s_edge``). One edge's
       ratio still carries about 3e-4 of step noise where it is nearly flat (inv_1 rc met5
       fall: 0.9999 at 13924 um, 0.9996 at 13962 um, run LX-3), so the L_s search stops at a
       midpoint within 1e-3 of 1 and tolerates a fall of up to 1e-3 (``SPLIT_RESOLUTION``), and
       keeps the bracket it reached.
     - ``tests/test_chain.py::test_the_worse_edge_is_the_slower_stage_in_either_order``,
       ``test_a_dip_within_the_resolution_passes_and_one_just_past_it_fails``,
       ``test_split_even_against_the_elmore_closed_form``,
       ``tests/test_chain_built.py::test_l_s_point_again_in_a_deck_of_this_tests_own`` and
       run REL-8 (nand3_2 in every variant).
     - crossover and split-even lengths
   * - F13
     - medium
     - A check that t_w rises over every point of every search in a layer failed where L_x's
       and L_slew's searches met within 0.08 um (buf_8 c met3: 622.4417 ps at 9550.75 um,
       622.4316 ps at 9550.83 um, run REL-8), because two transients that close differ by step
       noise alone.
     - t_w is held to rise over L_d's own evaluations, as before, and each other search holds
       its own figure to rise over its own points.
     - ``tests/test_chain.py::test_a_function_that_falls_in_the_bracket_fails`` and run REL-8
       (buf_8 c again on six layers).
     - crossover and split-even lengths
   * - G1
     - high
     - The path adds an ngspice run, a fault rebuild and tests to CI. With windows of five
       guessed path delays (7.66 ns for a path of 0.98 ns) the ngspice run took 28 s of the
       step's 31 s, and each path fault rebuilds it again, which would leave about 0.4 min of
       the 45-minute budget.
     - Each window is two guessed path delays, and every pin must still settle within 0.2 % of a
       rail at its end. The arrivals did not move in the six digits the report keeps. The step,
       its two fault rebuilds and its tests are parts of ``olra/sample.toml``, measured in
       run PATH-1.
     - ``tests/test_sample.py::test_committed_list_fits_the_budget``,
       ``tests/test_path.py::test_unsettled_or_negative_deck_figures_fail`` and run PATH-1.
     - buffered met2 path
   * - G2
     - medium
     - ``sta/path.tcl`` left the delay calculator to OpenSTA's default (``dmp_ceff_elmore`` in
       3.1.0). With ``arnoldi`` the pi3 path reads 964.8 and 959.5 ps against 951.0 and
       928.4 ps, and ``dmp_ceff_two_pole`` reads 905.1 ps on the fall, so a new OpenSTA default
       could move the gate by up to 3 points with no change here. pi1 reading closer than pi3
       is the calculator's doing, not the model's.
     - The calculator is set in the script from ``OLRA_DELAY_CALC``, and the script prints it
       back. A run that does not confirm it fails. ``dmp_ceff_elmore`` is gated and ``arnoldi``
       is reported beside it on pi3 with OLRA's Liberty, each with its SDF read back.
     - ``tests/test_path.py::test_configurations_gate_one_and_report_the_rest``,
       ``test_unknown_calculator_fails``,
       ``tests/test_path_built.py::test_report_holds_each_configuration`` and run PATH-1.
     - buffered met2 path
   * - G3
     - medium
     - ``olra path`` removed only its reports. An SDF or SPEF left by an earlier variant or by a
       model that has since left the wire scope stayed in ``build/sdf/`` and
       ``build/spef/path/``, and the test that every SDF written was read back then failed on
       its own.
     - The step clears its reports, the path's SDF and the path's SPEF before it runs.
     - ``tests/test_path.py::test_clear_removes_the_last_runs_files`` and
       ``tests/test_path_built.py::test_every_sdf_written_was_read_back``.
     - buffered met2 path
   * - G4
     - medium
     - The ngspice edge at each pin was copied from the expected edge, so the edge checks of the
       comparison could never fire on real data. A swapped receiver edge in the deck was caught
       only indirectly, by the settling check.
     - Each pin's ngspice edge is the rail it settles to at its window's end, and a pin at
       neither rail fails. The comparison then sets OpenSTA's edge against what ngspice did.
     - ``tests/test_path.py::test_a_deck_whose_receiver_settles_high_after_a_falling_input_is_caught``,
       ``test_compare_catches_a_swapped_receiver_edge`` and
       ``test_report_with_a_swapped_receiver_edge_fails``.
     - buffered met2 path
   * - G5
     - low
     - The input slew was written twice, as ``INPUT_SLEW`` in ``olra/path.py`` and as
       ``set_input_transition 0.05`` in the Liberty's time unit, and nothing tied them. A
       Liberty in ps would have given OpenSTA a 0.05 ps input.
     - The slew at u0/A must equal 50 ps within 0.1 % in both tools' results, or the step
       fails.
     - ``tests/test_path.py::test_report_with_another_input_slew_fails`` and
       ``test_deck_at_another_input_slew_fails``.
     - buffered met2 path
   * - G6
     - low
     - The only planted fault sat in the ngspice reference (half the wires' C), which shows the
       comparison works but not that the gate sees a model fault. The SPEF's R scaled shows
       that the 10 % bound on a whole path is not sensitive to R alone: R x 0.5 reads -7.49 and
       -11.58 %, R x 2 reads +6.88 and +10.12 % (run PATH-2).
     - A second fault, ``path_spef_r_kohm``, writes the path's SPEF with its R in the wrong
       unit. No fix for the bound's sensitivity, because the bound is the specification's for
       whole timed paths. The wire rows judge each model's R at 3 to 5 % on their own.
     - signoff's faults check in run PATH-1 (both path faults caught) and run PATH-2.
     - buffered met2 path
   * - G7
     - low
     - The refusal of a model past its stated length was keyed on the constant 1000 um, not on
       the route's own length, and its test varied only the scope file.
     - ``not_timed`` and the path's SPEF writer take the route's length from its extraction.
     - ``tests/test_path.py::test_spef_refuses_a_model_past_its_stated_length`` (each stated
       met2 length and 1 um past it) and ``test_not_timed_follows_the_wire_scope``.
     - buffered met2 path
   * - G8
     - low
     - Two tests expected elmore's 453 um and pi1 timed, so a new greatest length in
       ``olra/wires_scope.toml`` would have failed them on their own.
     - The tests take what they expect from the wire scope.
     - ``tests/test_path_built.py::test_report_holds_each_configuration`` and
       ``tests/test_path.py::test_not_timed_follows_the_wire_scope``.
     - buffered met2 path
   * - G9
     - low
     - The ``path_met2`` row stands in ``signoff/wires.toml``, which the project edits, and not
       in the locked limits file.
     - None in the project, because the locked file is the specification's and is only copied
       in. Section 8 places the path's row in the wires configuration. Once the locked file
       holds it, the row leaves ``signoff/wires.toml``.
     - signoff's ``lock`` check, which fails when the locked file changes.
     - buffered met2 path
   * - P1
     - high
     - ``olra report`` drew only CI's three signoff configurations, and the release never ran
       it, so no report could show the release's c and plain rows or a peer row of clkbuf_4 or
       buf_8, although the release builds them. On the release's build every error builder
       stopped on a missing CI file.
     - ``olra report --set release`` draws the release's configurations and says that the
       midpoint sample, the wire check and the path are CI's. ``make release`` runs it, and
       ``make release-samples`` keeps the release's ``peers.csv`` as
       ``reports/peers_release.csv``.
     - ``tests/test_report.py::test_release_sets_leave_ci_only_parts_out`` and run PEER-1.
     - report and peers
   * - P2
     - medium
     - The Liberty histograms binned the percentage alone, where the bound is 5 % or 2 ps, and
       a ratio on the bound (105 against 100 ps) came out at 5.000000000000004 % and past it.
       A slew item was set against the slowest state, where signoff takes the states' span.
     - Each Liberty error is the difference over its tolerance, max(5 % of the reference,
       2 ps), within the bound at magnitude 1 or less. A delay is set against the slowest
       state and a slew against the nearer end of the span, with no error inside it.
     - ``tests/test_report.py::test_arc_errors_as_a_share_of_the_tolerance`` and
       ``test_tolerance_share_on_and_past_the_bound``.
     - report and peers
   * - P3
     - medium
     - Cells left out of a Liberty dropped out of its signoff and intrinsic histograms without a
       word (18 gated rc rows, self errors down to -12.4 %).
     - The report's list of what was not run names every left-out cell of each delivered pair,
       and points to its row on ``signoff/pending``.
     - ``tests/test_report.py::test_not_run_names_the_left_out_cells``.
     - report and peers
   * - P4
     - medium
     - Any end of a multi-input cell's run other than a signal (an exit, a time-out, or a run
       that works after an openroad fix) failed the whole Resizer step.
     - A cell of more inputs stands as not run however its run ends, with the way it ended, and
       a run of one that works is noted as having no L_s of OLRA's beside it. A crash or exit
       of inv_1, clkbuf_4 or buf_8 fails the step, because their lengths are the peer's
       figures.
     - ``tests/test_peers.py::test_a_known_crash_cell_stands_as_not_run_however_it_ends``,
       ``test_an_exit_of_a_buffer_cell_fails``, ``test_a_crash_of_a_buffer_fails_the_step``
       and ``test_a_known_crash_stands_as_its_rows``.
     - report and peers
   * - P5
     - medium
     - The report said that each figure named its run, but it printed the commit at HEAD with no
       mark of a changed tree, its images named no source, and it read ``signoff/pending`` from
       the working folder.
     - The report names the tree (``git describe --dirty``) and, for each table and histogram,
       the step and file that made it, in the table and on each image. ``signoff/pending`` is
       read from the repository.
     - The report of run PEER-1 (``build/report/report.md``).
     - report and peers
   * - P6
     - low
     - A fresh session's row reads the tables at 0 ps, below their first slew index, so the
       Resizer extrapolates there, and OLRA's L_s at that slew is a 1 ps ramp. Some errors lie
       inside OLRA's own L_s bracket (inv_1 olra li1 fresh, +1.5 % in a 15.4 % bracket).
     - No row leaves the headline for it, because the plan's rule keeps out only rows past the
       tables or past L_cap or L_slew. The table gives each row's slew against the tables and
       OLRA's bracket, and the text states the 1 ps ramp.
     - ``tests/test_chain.py::test_stage_ramps_put_each_target_slew_on_its_input_edge``.
     - report and peers
   * - P7
     - low
     - ``past_load`` compares the wire and pin C at the Resizer's length with the last table
       load, where the Resizer reads the tables at its effective C. inv_1 kit met1 after holds
       0.206 pF in all against an effective 0.178 and 0.191 pF and a last load of 0.1813 pF.
     - None: the flag stands on the total C, as the report's header says, so a row whose
       effective C lies just inside the table can be flagged. No row changed sides in run
       PEER-1 at that example.
     - ``tests/test_peers.py::test_report_sets_each_length_beside_olra`` and
       ``test_report_load_at_the_last_index_is_inside``.
     - report and peers
   * - P8
     - low
     - The mapping of the Resizer's rise and fall slews onto the chain's ramp edges was a closure
       that no test reached.
     - ``chain.stage_ramps`` is a function of its own, with a test on an inverting and a
       buffering chain.
     - ``tests/test_chain.py::test_stage_ramps_put_each_target_slew_on_its_input_edge``.
     - report and peers
   * - P9
     - low
     - openroad inherited any ``OLRA_*`` variable of the caller's, ``resizer.csv`` named the
       wrong step in its header, and the report's crash text was fixed words, not the run's
       own ending.
     - The variables are stripped, the header names ``olra resizer``, and the report quotes each
       run's ending.
     - ``tests/test_peers.py::test_report_sets_each_length_beside_olra``.
     - report and peers
   * - H8
     - medium
     - Every committed grid digest holds the Magic scripts' path as text
       (``olra/magic/load.tcl`` and ``olra/magic/cell.tcl``) and reads the scripts beside
       ``grids.py``, so moving either changes or crashes every digest. The Makefile's
       ``olra/*.py`` prerequisites stop seeing the modules that move into folders.
     - The digest keeps the scripts' path text ``olra/magic/...`` and reads the scripts from the
       package's ``magic/`` folder wherever ``grids.py`` lies. The Makefile's prerequisites
       follow the modules into their folders. The scripts' own comments still name
       ``olra/extract.py``: their bytes enter every digest, so they are rewritten with the next
       ``make refine``.
     - ``tests/test_layout.py::test_committed_digest_recomputes_after_move`` (one committed
       digest per variant recomputed from the build) and
       ``tests/test_layout.py::test_makefile_sees_every_module``.
     - house, corners and the model's limits
   * - C1
     - high
     - inv_1 into six real pins read +22.2 % in OpenSTA (FAN-1): whole-swing pin charge.
     - ``rise_capacitance``, ``fall_capacitance``: charge to the delay threshold, at least
       ``capacitance`` / 1.34; since C2 with a share of the late charge.
     - ``path_fanout_rc``, ``_c``, ``_plain``; ``tests/test_tables.py``.
     - pin capacitance
   * - C2
     - high
     - Real-edge inv_1 chains read 10 to 14 % fast (FAN-7).
     - Timing capacitance adds 0.44 of the late charge, chosen on two netlists (CAP-1). A
       real-cell input edge instead broke inv_1's ``intrinsic_self``.
     - ``path_fo4_*``, ``path_chain_*``; ``tests/test_tables.py``.
     - pin capacitance
