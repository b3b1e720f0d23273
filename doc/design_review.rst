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
