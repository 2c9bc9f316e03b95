# Solver cost of the flow

This report compares the ngspice cost of `make` (the library, the checks, the statistics and the
hard points) and of `make library-qa` before and after the bounded leakage solve, the reordered
ladder and the split capacitance sessions. Both runs started from an empty cache.

| Run | Commit | Command | Workers | Figure |
| --- | --- | --- | --- | --- |
| before | e9e40f7 | `make`, then `make library-qa` | 4 on 4 cores, 2 on 2 cores | wall seconds of each session from the make logs, since that commit kept no CPU time; every session runs one thread on a core of its own |
| after | f6dc3fe | `QA=1 bash bench/cost.sh` | 4 on 4 cores | CPU seconds of each session from GNU time, as the cost table prints them |

## Per stage

| Stage | Before, s | After, s | After, further solves s |
| --- | ---: | ---: | ---: |
| leakage (two corners) | 15.4 | 5.5 | 0 |
| capacitance (two corners) | 907.1 | 439.0 | 0 |
| paths (two corners) | not counted | 2.8 | 0 |
| screening | 137.4 | 21.7 | 0.1 |
| rsm | 732.8 | 32.5 | 0.8 |
| hybrid | 812.1 | 70.2 | 0.0 |
| hard-points | not built | 38.5 | 2.4 |
| `make` in all | 2,604.8 | 610.3 | 3.4 (0.55%) |
| library-qa | 269.7 | 116.7 | 4.5 (3.82%) |

Before, further solves took 803.3 s of `make` (30.8%) and 34.1 s of `make library-qa` (12.6%).
The paths stage ran ngspice outside the runner at e9e40f7, so its seconds were not recorded.

## Per setting

Sessions of a later setting are solved again, and those that pass every check rescue a cell on
one netlist or a cell point. The statistical stages share points, so a session run by one stage is
cached in the next. The after figures add the sessions started and cached.

| Setting | Before: sessions, rescued, s | After `make`: sessions, rescued, s | After library-qa: sessions, rescued, s |
| --- | --- | --- | --- |
| abstol 1e-18 | 36, 4, 558.2 | 3, 3, 0.0 | 4, 2, 4.0 |
| gmin 1e-21 | 32, 8, 236.4 | dropped | dropped |
| reltol 1e-5 | 24, 24, 8.7 | 19, 16, 4.4 | 4, 0, 0.5 |

Before, the ladder ran abstol 1e-18, gmin 1e-21 and reltol 1e-5 in that order, and library-qa
rescued nand4_2 and o221ai_4 at abstol 1e-18 and a211oi_4 at gmin 1e-21. After, the ladder runs
reltol 1e-5 and then abstol 1e-18. Those three cells pass with the first setting, and nand3_4 and
o2111ai_4 are rescued at abstol 1e-18. gmin 1e-21 rescued nothing in any run after the deck
change and was dropped. nor4b_4's nominal session fell from 3 to 4 s to 0.3 s, and a pin of
mux4_2 on one netlist at one corner from 23 to 33 s (wall, under load) to about 11 s of CPU in 8
sessions.

## With the Monte Carlo

The Monte Carlo stage and a last setting of vntol 100 uV came after the after run. In `.ci/run` at
9b19ee9 (a fresh clone on 2 cores) `make` took 873.8 s of ngspice CPU, of which further solves took
9.1 s (1.04%). The Monte Carlo's 2000 sessions took about 280 s of it, and mux4_2 needed the
vntol 100 uV setting at one of its samples and at the two samples kept as hard points.

## Hard points

In the after run every cell was answered at all 17 points of `tests/cases/hard_points.txt`
(`reports/hard_points_tt_025C_1v80.md`). 162 cell points passed with the first setting, 7 at reltol
1e-5 (nor4b_4 at two corners of the cube, fa_1 at four, nand2_1 at one) and 1 at abstol 1e-18
(clkinvlp_2 at `corner_ppmm`). The unseen point 13 of seed 14, at which nor4b_4 found no
operating point with any setting at e9e40f7, passes with the first setting for every cell.

## Figures that moved

Against the committed reports of the before runs, no model figure moved by more than 1e-3 of
itself except in its last printed digit, which the deck's `vntol` of 10 uV and the split
capacitance sessions explain:

| Report | Figure | Before | After |
| --- | --- | ---: | ---: |
| hybrid | fa_1 hybrid worst error | -4.10% | -4.09% |
| hybrid | nor4b_4 state `!A&!B&!C&D_N` error at point 22, listed on `signoff/pending` | 10.00% | 9.99% |
| hybrid | nor4b_4 largest piece-wise residual of ln P | 0.00775 | 0.00774 |
| rsm | nor4b_4 RMS and largest residual of ln P | 0.0141, 0.0696 | 0.0142, 0.0695 |
| rsm | clkinvlp_2 RMS residual of ln P | 0.0456 | 0.0455 |
| kit comparison, tt_100C_1v80 | nor4b_4 pin A fall error | -9.92% | -9.93% |

The session counts in the hybrid and rsm reports fell with the further solves (hybrid 239 to 234
axial and 278 to 241 unseen-point sessions started, rsm 206 to 164 design sessions started), and
the quadrature seconds in the moments report change from run to run. Every kit median and every state's gate verdict is unchanged.
