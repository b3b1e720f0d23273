# OLRA summary

Short report of what has been run. Every figure names the run that made it. Runs were made on
an 8-core machine of the project's kind (sky130A, ngspice-45, Magic 8.3.629, OpenSTA 3.1.0,
signoff 1.6c).

## Runs

- **CI-1**: `bash .ci/run` on a clean clone of commit 33e248d, with an empty HOME. Exit 0. It took
  6 min 56 s wall, 11 min 40 s CPU. Parts: pytest 245 passed in 192 s; `olra all`; three signoff runs
  (no shared folder beside that clone, so signoff's `lock` check said N/A).
- **CI-2**: the same at commit 5a66949, in a clone beside the shared folder, so signoff's `lock`
  check ran (PASS in all three configurations). Exit 0, 8 min 2 s wall; pytest 258 passed in 237 s.
  Verdicts, kit medians and arc items equal CI-1's to the digit.
- **CI-3**: the same at commit 7220e86, pinned to 2 cores (`taskset -c 0,1`), so `olra` ran 2
  workers. Exit 0, 9 min 55 s wall, 12 min 32 s CPU: 17 % of the 60-minute CI budget of
  architecture section 10. pytest 260 passed in 251 s. Verdicts and figures equal CI-1's.
- **CHAR-2**: `OLRA_WORKERS=2 olra characterise` in the CI-1 clone (commit 33e248d): rc, c and
  plain at tt on inv_1 and nand3_2. It ran 6 jobs, 588 transients and 30 operating points.
  It took 4 min 20 s wall, 6 min 52 s CPU, on 2 workers.
- **STUDY-1**: the case-1 study of the second review of the plan (pi1 and elmore on long li1).
  It used its own decks, outside the repository, with kit techlef r and c and the kit's plain
  netlists. doc/design_review.rst gives the set-up and the figures.

## Liberty at tt (CI-1; CI-2 and CI-3 gave the same)

| configuration | verdict | kit median (signoff `reference`) | worst arc item of signoff `arcs` |
|---|---|---|---|
| `cells.toml -D variant=rc` | SIGNOFF OPEN: nand3_2 left out | 9.175 % (inv_1 only) | 2.61 %: inv_1 A->Y fall, between points, 24.08 ps against 24.73 ps |
| `cells.toml -D variant=c` | SIGNOFF PASS | 5.426 % | 3.71 %: nand3_2 A->Y fall, between points, 105.93 ps against 110.01 ps |
| `plain.toml` | SIGNOFF PASS | 9.479 % (bound 25 %) | 4.45 %: nand3_2 A->Y fall, between points, 95.09 ps against 99.51 ps |

These are signoff's own run times in CI-1. Each configuration took about 7 s wall. The `arcs` check took 3.4 s (rc), 5.1 s (c) and 5.0 s (plain). The `reference` check took 3 to 4 s.

## Kit median by cell (`olra compare`, CI-1)

These figures are OLRA's own comparison with the kit's tt tables. It takes the median |error| of
every entry of cell_rise, cell_fall, rise_transition and fall_transition. Its all-cell figures
equal signoff's: c 5.426 %, plain 9.479 %.

| variant | inv_1 | nand3_2 | both |
|---|---|---|---|
| rc | 9.175 % | 11.309 % | 11.164 % |
| c | 8.651 % | 5.286 % | 5.426 % |
| plain | 12.865 % | 8.866 % | 9.479 % |

- **rc misses the 10 % median:** nand3_2 misses it on its own (11.309 %). It is left out of the
  rc tt Liberty and stands on `signoff/pending`.
- **Where the rc error sits:** in rc, nand3_2's falls lie 12 to 15 % slower than the kit's. inv_1's
  cell_rise lies 27 % slower in rc and 26 % slower in c, while its cell_fall lies within 3 to 4 %.
- **Magic's C fix:** the rc variant takes each net's C from Magic's `.ext`, because Magic's
  `extresist` counts a net's coupling C a second time, to ground. With the fix, the C of every net
  of inv_1 and nand3_2 in rc lies within 0.7 % of c. This figure comes from one run of
  `extract_cell` on all six cells and both variants, read back with `read_netlist`, before
  CI-1. tests/test_extract.py checks the same for inv_1.

## Figures that signoff does not re-simulate tightly (tests in CI-1)

- **fall_power at inv_1's largest load (plain, 0.181 pF):** −1.43 to −1.26 fJ. C x V^2 is
  0.587 pJ, so the bound of 1 % of C x V^2 holds. The value is negative because the rising input
  couples charge into VPWR.
- **rise_power at one point:** a separate ngspice deck integrates the supply energy. It agrees with
  rise_power + C x V^2 + leakage x window within 2 %. cell_fall, leakage and pin capacitance also
  each agree with a separate deck at one point, within 1 %, 1 % and 2 %.
- **Session memory (design review B4):** peak resident size with `destroy all` is 79.9 MB at 20
  points and 79.8 MB at 200. Without it, 95.3 MB at 20 points and 114.0 MB at 40. These sizes come
  from `_session_peak_mb` of `tests/test_sessions.py`, run once at commit 33e248d.

## Not run

- The other four cells.
- Corners ss and ff.
- Routes and wires, the reduced models and SPEF.
- Intrinsic delay, drive distance and the path.
- CharLib.

All of these stand on `signoff/pending`. The between-points margin was read only at signoff's one
midpoint per table. OLRA has not measured its own interpolation error at the other midpoints. The
largest error seen is 4.45 % against the 5 % bound (plain nand3_2 A->Y fall).
