OLRA: cases from the second review of the plan
==============================================

The second review read the plan and its specification; it simulated nothing. Each case below was
then run in the shortest simulation that would show it. Only cases that held are entered here.

Case 1: pi1 and elmore on long li1 routes
-----------------------------------------

The case holds, and reaches further than li1. A single pi and the Elmore T keep R_path, C_tot and
T_D, so on a wire-dominated stage they give ln 2 / 2 x RC = 0.3466 RC, where the distributed
line gives 0.3788 RC: -8.5 %. No fit or extraction moves this.

Run STUDY-1 of the project's summary report (reports/summary.md): a study deck set (ngspice-45, kit tt models at 25 degC, r and c from the kit's techlef nom,
driver inv_1 or buf_8 from the kit's plain netlists, a 50 ps input ramp, an inv_1 receiver loaded
by an inv_1, the 100-segment wire as reference). Stage delay error of the worse edge:

- li1, 7000 um: pi1 -7.9 % (inv_1) and -8.4 % (buf_8); elmore -8.5 % and -8.5 %.
- li1, elmore already misses 5 % at 100 um with inv_1 (-7.2 %); pi1 from 2000 um with inv_1
  (-6.5 %) and from 500 um with buf_8 (-6.2 %).
- met1 and met2 miss too: elmore -6.7 % at 2000 um and -15.8 % at 7000 um (inv_1); pi1 +8.0 % at
  7000 um (inv_1). met3 and met4 miss with buf_8 from 3000 um (elmore -6.7 %).
- pi3 stays within 1.02 % everywhere (3 % bound).

The wire check is built with this rule (architecture 4.6). pi1 and elmore are judged, still at
5 %, only up to a greatest length a layer, stated in ``olra/wires_scope.toml``. The SPEF writer
refuses longer nets for those two models, and pi3 covers every length. The greatest lengths come
from the wire check's own study (run S-1 of the summary report, on the extracted cells and the
fitted r and c). They are li1 320 and 80 um, met1 and met2 2560 and 905 um, met3 5120 and
2560 um, met4 7241 and 2560 um, and met5 10240 um for both (pi1, then elmore). Each pair's error
10 % past its greatest length stands on ``signoff/pending`` as ``olra:wires_scope:<model>/<layer>``.
Run CI-5 judged every pair within its bound.

Case 2: the intrinsic rows of a variant left out at tt
------------------------------------------------------

The case holds for the plan: the intrinsic rows had no fixed list of the (variant, corner) pairs
they judge, so a pair left out would leave them either red or skipped by the bench itself.

Run CI-1 of the project's summary report (``bash .ci/run`` on a clean clone of commit
33e248d: ``olra all`` then ``olra compare``, kit tt tables, median |error| of delays and slews). The
rc variant at tt lies 11.164 % from the kit (inv_1 9.175 %, nand3_2 11.309 %) against 10 %. OLRA
now keeps a fixed, committed list of delivered pairs and cells, ``olra/delivered.toml``: rc at tt
delivers inv_1 and leaves nand3_2 out, listed on ``signoff/pending`` under its Liberty name with
its measured error. Intrinsic delay is not built yet; its row ``olra:intrinsic`` carries the
rule: the intrinsic rows run on exactly the delivered pairs, and a pair left out stands on the
list under its Liberty name with its measured intrinsic error.

Case 3: tables that miss between points
---------------------------------------

The case holds. Signoff's ``arcs`` check samples one point between grid points a table, and the
first cells passed it (worst 4.45 %). OLRA's own measurement at every midpoint of the kit's 7 x 7
grids missed 5 % or 2 ps on cell_fall at slow inputs and small loads, where the delay bends
through zero: at the arithmetic midpoints, plain inv_1 A->Y by -17.45 % (31.10 against
37.68 ps at 1.075 ns and 2.45 fF), and every arc of the three variants by more than 5 %.

Run REF-2 of the project's summary report: ``olra refine`` on inv_1 and nand3_2, rc, c and
plain at tt (architecture 4.4). Each arc's grid gained 1 to 11 index points in 1 or 2 rounds,
and every arc now holds at every midpoint of its final grid (worst -5.46 %, 1.60 ps, c inv_1;
above 40 ps, -3.99 %, plain nand3_2 B->Y). The grids are committed in ``olra/grids.toml`` with a
digest of their inputs, so a build on other inputs fails; ``olra all`` measures the midpoints of
nand3_2 c again in every CI run (run B-2: 2120 midpoints, worst -3.804 %, as in REF-2), and
``tests/test_refine.py`` and ``tests/test_grids.py`` cover the judgement, the points added, the
bound and the digest.

A first digest over the netlist's exact text failed on the first clean clone (run REF-1 of the
summary report): Magic writes the same C in another order from one run to the next, and
``extresist`` prints some rnode C a unit apart in the sixth digit. OLRA now writes C in a fixed
order, sums C exactly (``math.fsum``), digests the netlist's topology, and compares each net's
total R and C within 1e-4. ``tests/test_grids.py`` and ``tests/test_extract.py`` hold cases for
both. A clean-clone run at commit 895e378 built on the committed grids from a fresh
extraction (summary report, Runs).

Review of the plan after the wire models
----------------------------------------

This review read the plan's changes after the wire models: the split-even length L_s with
OpenROAD's Resizer as a peer, the path bound at 10 %, a CI sample for the bisections, and the
36 wire rows moved into the locked limits. Severity is how badly the case would break a result
if it were left unfixed. None of the parts these cases guard is built yet, so each stands on
``signoff/pending`` under the row named below until its part lands with its test. The figures in
the failing cases are the review's own, except where a run of the summary report is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - Six cells at tt in rc, c and plain, with bisections and the ss and ff sample, project to
       55 to 85 minutes on 2 cores (CI-7 took 30.9 minutes with two cells), past the 45 minutes
       that CI is kept under.
     - CI builds a committed sample with each part's measured 2-core cost, and a test recomputes
       the projection and fails above 45 minutes. a22oi_1 is built in the release only.
     - Not built: row ``olra:ci_sample``. Run CI-7 of the summary report gives today's cost.
   * - W2
     - high
     - The Resizer's buffer length is ``repair_clock_nets``' default and RSZ-0065's floor, not
       where ``repair_design`` splits signal nets. It moves with session state (inv_1 on met2
       1,627.5 um fresh, 2,512.1 um after ``rsz::find_max_wire_length``), and
       ``set_wire_rc`` takes kOhm/um and pF/um.
     - Both session states are reported beside OLRA's ngspice L_s at the matching input slew.
       Units are converted, and explicit techlef r and c must reproduce the ``-layer`` figure
       (buf_8 met2 2,646.2 um).
     - Not built: rows ``olra:split_even`` and ``olra:peers``.
   * - W3
     - medium
     - ``rsz::find_buffer_max_wire_length`` crashes ``openroad`` (signal 11) on nand3_2, mux2i_1
       and a22oi_1 on every layer, and one process loses every unwritten result.
     - One process a (cell, Liberty), each result written at once. The three cells stand as not
       run with the crash, and a crash fails its row rather than skipping it.
     - Not built: row ``olra:peers``.
   * - W4
     - medium
     - On met3 to met5 the Resizer's lengths lie past ``max_capacitance`` and past every table
       (inv_1 met5 10,586 um is 930 fF against tables that end at 0.1813 pF).
     - L_cap and L_slew stand beside L_s. An L_s past either is flagged and kept out of the
       headline table, and the report says where the Resizer read past a table.
     - Not built: row ``olra:split_even``.
   * - W5
     - medium
     - One signoff configuration cannot judge both CI's sample and the release's whole set:
       cells built only in the release fail ``present`` in CI.
     - CI configurations list the sample's cells and corners, and ``signoff/release/`` lists the
       whole set. Both include the same locked limits.
     - Not built: row ``olra:release``.

Review of the slew-held wire scope
----------------------------------

This review read the change that holds the greatest lengths of pi1 and elmore on receiver slew as
well as delay, with 12 new slew rows, and the two import circles broken. One reviewer read the
plan's wire sections and the change, and ran no simulation. The runs named below are those of the
project's summary report.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - With the new rule in code but the old lengths in ``olra/wires_scope.toml``, 8 of the 12
       slew rows miss 5 % at the delay-only lengths (pi1 li1 +19.14 % at 320 um, run CI-5), and the
       pending rows carry no slew figure. Nothing ties the scope file to the study, which is not
       in CI.
     - The lengths are S-2's. The study's table is committed as ``reports/wires_greatest.csv``
       and a test requires the scope file to carry its ``greatest_um`` column. Each pending row
       quotes both errors 10 % past its limit.
     - ``tests/test_scope.py::test_scope_carries_the_study_greatest_lengths``,
       ``tests/test_built.py::test_every_greatest_length_stands_on_pending_with_the_run_figure``;
       run W-2 (spec 48 of 48).
   * - S2
     - medium
     - A limit that falls on the fit length 20 um (study length k = 2) makes the route generator
       refuse set L on every layer. A pair that misses already at 10 um gets 0 um, which the
       scope file cannot hold.
     - A fit length is never a greatest length, and the passing length before it stands. A pair
       at 0 um fails the scope test above and must leave the list by a commit with its pending
       row. No pair is shorter than 40 um in S-2.
     - ``tests/test_wires.py::test_a_fit_length_is_never_the_greatest_length``.
   * - S3
     - medium
     - The study's reference is the fitted wire, the check's is the extracted route, so a pair
       can pass the study at its limit and miss in the check.
     - None in the rule. The check judges at every limit and fails CI on a miss, and the summary
       sets the study and check figures side by side. The closest in W-2 is elmore li1 at
       80 um (-4.70 % delay, +4.75 % slew).
     - Spec rows ``wires_<model>_<layer>`` and ``slew_<model>_<layer>`` in every CI run.
   * - S4
     - medium
     - OpenSTA's default calculator (``dmp_ceff_elmore``) takes the load slew from a single
       Elmore pole, which pi1, elmore and the full wire share, so slew held in ngspice may cut
       lengths that OpenSTA would time well.
     - None. In STA-1 the pi1 and pi3 nets of li1 at 320 um still give the receiver slews 3.5 to
       4.8 % apart under the default calculator and 4.7 to 9.9 % apart under ``arnoldi``.
       OpenSTA's slews were not compared with ngspice.
     - Run STA-1.
   * - S5
     - low
     - The 12 slew rows are gates outside the locked limits, so an ordinary commit could ease
       them.
     - None here. They stand in ``signoff/wires.toml`` as the rows of later parts do, until the
       lock takes them over at a later review.
     - ``tests/test_pending.py`` keeps them off ``signoff/pending``.
