# Lookup table at tt_025C_1v80

Made by `make statistics` (`bin/roleak table -corner tt_025C_1v80`) from commit b8b99e5.

The table holds ln P of every state on a 5 by 5 grid of the two parameters that the screening ranked highest, `sw_vth0_sky130_fd_pr__nfet_01v8_mc` (x1) and `sw_activecd` (x2), at coded -1, -0.5, 0, 0.5, 1 (a coded 1 is 10% of the reference quantity), with the other kept parameters at nominal. The points on the two axes are the hybrid model's axial runs and its centre, and the others are sessions of their own. The grid takes 250 sessions for the listed cells, and this run started 145, counting further solves, and took the rest from the cache. The table is `build/annex/tt_025C_1v80/table.csv`, with a copy in `reports/table_tt_025C_1v80.csv`.

A value between grid points is interpolated bilinearly in ln P. A point beyond the table on either axis is extrapolated from the last interval on that side, and every such interpolation is counted below.

## Comparison with direct runs

16 points are drawn uniformly over the table with seed 11, each coordinate rounded to four decimals, and a point with a coordinate on a grid line is refused and drawn again (0 were refused in this run). Each point is a direct ngspice session on every cell with the other parameters at nominal, 160 sessions of which this run started 160. The table and the hybrid model are held against them, including states that the unseen-point gate leaves out of the annex. This is a study, not a gate. A state's worst error is its largest relative error over the points, with its sign, positive where the table or the model lies above the direct run.

0 of the comparison's interpolations lay beyond the table.

| Cell | States | Table worst | Hybrid worst | States where the table is closer |
| --- | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2111o_1 | 32 | 1.55% | 1.22% | 0 |
| sky130_fd_sc_hd__mux4_2 | 64 | 2.00% | 3.64% | 58 |
| sky130_fd_sc_hd__fa_1 | 8 | 1.59% | 2.34% | 7 |
| sky130_fd_sc_hd__xnor3_1 | 8 | 1.39% | 1.64% | 6 |
| sky130_fd_sc_hd__nor4b_4 | 16 | 1.58% | 0.41% | 0 |
| sky130_fd_sc_hd__ebufn_8 | 4 | 1.48% | 1.17% | 0 |
| sky130_fd_sc_hd__inv_1 | 2 | -0.08% | 0.13% | 1 |
| sky130_fd_sc_hd__nand2_1 | 4 | 1.07% | -0.86% | 2 |
| sky130_fd_sc_hd__nor2_1 | 4 | -0.09% | 0.09% | 1 |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | -6.84% | 2.21% | 1 |

### Every state

A state marked as left out missed the unseen-point gate, so it stands on the pending list and is not in `annex.csv`. The table holds every state.

| Cell | State | When | Table worst | Hybrid worst | Hybrid model |
| --- | ---: | --- | ---: | ---: | --- |
| sky130_fd_sc_hd__a2111o_1 | 0 | `!A1&!A2&!B1&!C1&!D1` | 1.48% | 1.22% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 1 | `!A1&!A2&!B1&!C1&D1` | 0.98% | 0.81% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 2 | `!A1&!A2&!B1&C1&!D1` | 1.46% | 0.73% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 3 | `!A1&!A2&!B1&C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 4 | `!A1&!A2&B1&!C1&!D1` | 1.39% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 5 | `!A1&!A2&B1&!C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 6 | `!A1&!A2&B1&C1&!D1` | 1.44% | 0.41% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 7 | `!A1&!A2&B1&C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 8 | `!A1&A2&!B1&!C1&!D1` | 1.49% | 1.20% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 9 | `!A1&A2&!B1&!C1&D1` | 0.98% | 0.81% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 10 | `!A1&A2&!B1&C1&!D1` | 1.46% | 0.73% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 11 | `!A1&A2&!B1&C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 12 | `!A1&A2&B1&!C1&!D1` | 1.39% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 13 | `!A1&A2&B1&!C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 14 | `!A1&A2&B1&C1&!D1` | 1.44% | 0.41% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 15 | `!A1&A2&B1&C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 16 | `A1&!A2&!B1&!C1&!D1` | 1.50% | 1.20% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 17 | `A1&!A2&!B1&!C1&D1` | 0.98% | 0.81% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 18 | `A1&!A2&!B1&C1&!D1` | 1.46% | 0.73% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 19 | `A1&!A2&!B1&C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 20 | `A1&!A2&B1&!C1&!D1` | 1.39% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 21 | `A1&!A2&B1&!C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 22 | `A1&!A2&B1&C1&!D1` | 1.44% | 0.41% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 23 | `A1&!A2&B1&C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 24 | `A1&A2&!B1&!C1&!D1` | 1.55% | 0.86% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 25 | `A1&A2&!B1&!C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 26 | `A1&A2&!B1&C1&!D1` | 1.44% | 0.41% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 27 | `A1&A2&!B1&C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 28 | `A1&A2&B1&!C1&!D1` | 1.40% | -0.50% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 29 | `A1&A2&B1&!C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 30 | `A1&A2&B1&C1&!D1` | 1.44% | 0.40% | in the annex |
| sky130_fd_sc_hd__a2111o_1 | 31 | `A1&A2&B1&C1&D1` | 0.98% | 0.71% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 0 | `!A0&!A1&!A2&!A3&!S0&!S1` | 1.89% | 3.09% | left out |
| sky130_fd_sc_hd__mux4_2 | 1 | `!A0&!A1&!A2&!A3&!S0&S1` | 1.13% | 1.88% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 2 | `!A0&!A1&!A2&!A3&S0&!S1` | 1.13% | 1.88% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 3 | `!A0&!A1&!A2&!A3&S0&S1` | 0.58% | 0.94% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 4 | `!A0&!A1&!A2&A3&!S0&!S1` | 1.87% | 3.07% | left out |
| sky130_fd_sc_hd__mux4_2 | 5 | `!A0&!A1&!A2&A3&!S0&S1` | 1.12% | 1.86% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 6 | `!A0&!A1&!A2&A3&S0&!S1` | 0.78% | 1.29% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 7 | `!A0&!A1&!A2&A3&S0&S1` | 1.05% | 1.39% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 8 | `!A0&!A1&A2&!A3&!S0&!S1` | 1.19% | 2.01% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 9 | `!A0&!A1&A2&!A3&!S0&S1` | 1.49% | 2.32% | left out |
| sky130_fd_sc_hd__mux4_2 | 10 | `!A0&!A1&A2&!A3&S0&!S1` | 1.12% | 1.86% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 11 | `!A0&!A1&A2&!A3&S0&S1` | 0.57% | 0.93% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 12 | `!A0&!A1&A2&A3&!S0&!S1` | 1.19% | 2.01% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 13 | `!A0&!A1&A2&A3&!S0&S1` | 1.49% | 2.30% | left out |
| sky130_fd_sc_hd__mux4_2 | 14 | `!A0&!A1&A2&A3&S0&!S1` | 0.78% | 1.29% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 15 | `!A0&!A1&A2&A3&S0&S1` | 1.05% | 1.38% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 16 | `!A0&A1&!A2&!A3&!S0&!S1` | 1.87% | 3.07% | left out |
| sky130_fd_sc_hd__mux4_2 | 17 | `!A0&A1&!A2&!A3&!S0&S1` | 1.12% | 1.86% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 18 | `!A0&A1&!A2&!A3&S0&!S1` | 1.49% | 2.32% | left out |
| sky130_fd_sc_hd__mux4_2 | 19 | `!A0&A1&!A2&!A3&S0&S1` | 0.45% | 0.73% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 20 | `!A0&A1&!A2&A3&!S0&!S1` | 1.86% | 3.05% | left out |
| sky130_fd_sc_hd__mux4_2 | 21 | `!A0&A1&!A2&A3&!S0&S1` | 1.11% | 1.84% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 22 | `!A0&A1&!A2&A3&S0&!S1` | 0.70% | 0.71% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 23 | `!A0&A1&!A2&A3&S0&S1` | 0.41% | -0.37% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 24 | `!A0&A1&A2&!A3&!S0&!S1` | 1.18% | 1.99% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 25 | `!A0&A1&A2&!A3&!S0&S1` | 1.49% | 2.29% | left out |
| sky130_fd_sc_hd__mux4_2 | 26 | `!A0&A1&A2&!A3&S0&!S1` | 1.48% | 2.29% | left out |
| sky130_fd_sc_hd__mux4_2 | 27 | `!A0&A1&A2&!A3&S0&S1` | 0.45% | 0.72% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 28 | `!A0&A1&A2&A3&!S0&!S1` | 1.18% | 1.99% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 29 | `!A0&A1&A2&A3&!S0&S1` | 1.49% | 2.28% | left out |
| sky130_fd_sc_hd__mux4_2 | 30 | `!A0&A1&A2&A3&S0&!S1` | 0.70% | 0.71% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 31 | `!A0&A1&A2&A3&S0&S1` | 0.41% | -0.37% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 32 | `A0&!A1&!A2&!A3&!S0&!S1` | 2.00% | 3.64% | left out |
| sky130_fd_sc_hd__mux4_2 | 33 | `A0&!A1&!A2&!A3&!S0&S1` | 0.78% | 1.29% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 34 | `A0&!A1&!A2&!A3&S0&!S1` | 1.12% | 1.86% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 35 | `A0&!A1&!A2&!A3&S0&S1` | 0.57% | 0.93% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 36 | `A0&!A1&!A2&A3&!S0&!S1` | 1.99% | 3.60% | left out |
| sky130_fd_sc_hd__mux4_2 | 37 | `A0&!A1&!A2&A3&!S0&S1` | 0.78% | 1.28% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 38 | `A0&!A1&!A2&A3&S0&!S1` | 0.78% | 1.28% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 39 | `A0&!A1&!A2&A3&S0&S1` | 1.04% | 1.37% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 40 | `A0&!A1&A2&!A3&!S0&!S1` | 1.05% | 1.28% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 41 | `A0&!A1&A2&!A3&!S0&S1` | 0.70% | 0.71% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 42 | `A0&!A1&A2&!A3&S0&!S1` | 1.11% | 1.84% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 43 | `A0&!A1&A2&!A3&S0&S1` | 0.56% | 0.91% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 44 | `A0&!A1&A2&A3&!S0&!S1` | 1.05% | 1.27% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 45 | `A0&!A1&A2&A3&!S0&S1` | 0.70% | 0.71% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 46 | `A0&!A1&A2&A3&S0&!S1` | 0.78% | 1.28% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 47 | `A0&!A1&A2&A3&S0&S1` | 1.04% | 1.36% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 48 | `A0&A1&!A2&!A3&!S0&!S1` | 2.00% | 3.60% | left out |
| sky130_fd_sc_hd__mux4_2 | 49 | `A0&A1&!A2&!A3&!S0&S1` | 0.78% | 1.29% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 50 | `A0&A1&!A2&!A3&S0&!S1` | 1.49% | 2.30% | left out |
| sky130_fd_sc_hd__mux4_2 | 51 | `A0&A1&!A2&!A3&S0&S1` | 0.45% | 0.73% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 52 | `A0&A1&!A2&A3&!S0&!S1` | 1.99% | 3.56% | left out |
| sky130_fd_sc_hd__mux4_2 | 53 | `A0&A1&!A2&A3&!S0&S1` | 0.78% | 1.28% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 54 | `A0&A1&!A2&A3&S0&!S1` | 0.70% | 0.71% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 55 | `A0&A1&!A2&A3&S0&S1` | 0.41% | -0.37% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 56 | `A0&A1&A2&!A3&!S0&!S1` | 1.05% | 1.27% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 57 | `A0&A1&A2&!A3&!S0&S1` | 0.70% | 0.71% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 58 | `A0&A1&A2&!A3&S0&!S1` | 1.49% | 2.28% | left out |
| sky130_fd_sc_hd__mux4_2 | 59 | `A0&A1&A2&!A3&S0&S1` | 0.45% | 0.72% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 60 | `A0&A1&A2&A3&!S0&!S1` | 1.05% | 1.25% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 61 | `A0&A1&A2&A3&!S0&S1` | 0.70% | 0.70% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 62 | `A0&A1&A2&A3&S0&!S1` | 0.70% | 0.70% | in the annex |
| sky130_fd_sc_hd__mux4_2 | 63 | `A0&A1&A2&A3&S0&S1` | 0.41% | -0.38% | in the annex |
| sky130_fd_sc_hd__fa_1 | 0 | `!A&!B&!CIN` | 1.59% | 2.34% | in the annex |
| sky130_fd_sc_hd__fa_1 | 1 | `!A&!B&CIN` | 0.93% | 1.22% | in the annex |
| sky130_fd_sc_hd__fa_1 | 2 | `!A&B&!CIN` | 1.32% | 2.01% | in the annex |
| sky130_fd_sc_hd__fa_1 | 3 | `!A&B&CIN` | 0.97% | 1.33% | in the annex |
| sky130_fd_sc_hd__fa_1 | 4 | `A&!B&!CIN` | 1.40% | 2.22% | in the annex |
| sky130_fd_sc_hd__fa_1 | 5 | `A&!B&CIN` | 1.32% | 2.01% | in the annex |
| sky130_fd_sc_hd__fa_1 | 6 | `A&B&!CIN` | 1.38% | 2.18% | in the annex |
| sky130_fd_sc_hd__fa_1 | 7 | `A&B&CIN` | 0.59% | -0.55% | in the annex |
| sky130_fd_sc_hd__xnor3_1 | 0 | `!A&!B&!C` | 1.39% | 1.50% | in the annex |
| sky130_fd_sc_hd__xnor3_1 | 1 | `!A&!B&C` | 0.90% | 0.72% | in the annex |
| sky130_fd_sc_hd__xnor3_1 | 2 | `!A&B&!C` | 1.00% | 1.34% | in the annex |
| sky130_fd_sc_hd__xnor3_1 | 3 | `!A&B&C` | 0.96% | 1.07% | in the annex |
| sky130_fd_sc_hd__xnor3_1 | 4 | `A&!B&!C` | 1.17% | 1.25% | in the annex |
| sky130_fd_sc_hd__xnor3_1 | 5 | `A&!B&C` | 1.11% | 0.89% | in the annex |
| sky130_fd_sc_hd__xnor3_1 | 6 | `A&B&!C` | 1.25% | 1.64% | in the annex |
| sky130_fd_sc_hd__xnor3_1 | 7 | `A&B&C` | 0.74% | 0.86% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 0 | `!A&!B&!C&!D_N` | 0.34% | 0.28% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 1 | `!A&!B&!C&D_N` | 1.58% | 0.41% | left out |
| sky130_fd_sc_hd__nor4b_4 | 2 | `!A&!B&C&!D_N` | 0.34% | 0.24% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 3 | `!A&!B&C&D_N` | 0.00% | -0.00% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 4 | `!A&B&!C&!D_N` | 0.34% | 0.24% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 5 | `!A&B&!C&D_N` | 0.00% | 0.00% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 6 | `!A&B&C&!D_N` | 0.34% | 0.24% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 7 | `!A&B&C&D_N` | 0.00% | 0.00% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 8 | `A&!B&!C&!D_N` | 0.34% | 0.24% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 9 | `A&!B&!C&D_N` | 0.00% | -0.00% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 10 | `A&!B&C&!D_N` | 0.34% | 0.24% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 11 | `A&!B&C&D_N` | 0.00% | 0.00% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 12 | `A&B&!C&!D_N` | 0.34% | 0.24% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 13 | `A&B&!C&D_N` | 0.00% | 0.00% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 14 | `A&B&C&!D_N` | 0.34% | 0.24% | in the annex |
| sky130_fd_sc_hd__nor4b_4 | 15 | `A&B&C&D_N` | 0.00% | 0.00% | in the annex |
| sky130_fd_sc_hd__ebufn_8 | 0 | `!A&!TE_B` | 0.48% | 0.39% | in the annex |
| sky130_fd_sc_hd__ebufn_8 | 1 | `!A&TE_B` | 1.31% | 1.00% | in the annex |
| sky130_fd_sc_hd__ebufn_8 | 2 | `A&!TE_B` | 1.48% | 1.17% | left out |
| sky130_fd_sc_hd__ebufn_8 | 3 | `A&TE_B` | 0.22% | 0.18% | in the annex |
| sky130_fd_sc_hd__inv_1 | 0 | `!A` | -0.08% | 0.13% | in the annex |
| sky130_fd_sc_hd__inv_1 | 1 | `A` | 0.00% | -0.00% | in the annex |
| sky130_fd_sc_hd__nand2_1 | 0 | `!A&!B` | 1.07% | -0.86% | in the annex |
| sky130_fd_sc_hd__nand2_1 | 1 | `!A&B` | -0.08% | 0.13% | in the annex |
| sky130_fd_sc_hd__nand2_1 | 2 | `A&!B` | 0.12% | 0.18% | in the annex |
| sky130_fd_sc_hd__nand2_1 | 3 | `A&B` | 0.00% | -0.00% | in the annex |
| sky130_fd_sc_hd__nor2_1 | 0 | `!A&!B` | -0.09% | 0.09% | in the annex |
| sky130_fd_sc_hd__nor2_1 | 1 | `!A&B` | 0.00% | -0.00% | in the annex |
| sky130_fd_sc_hd__nor2_1 | 2 | `A&!B` | 0.00% | 0.00% | in the annex |
| sky130_fd_sc_hd__nor2_1 | 3 | `A&B` | 0.00% | -0.00% | in the annex |
| sky130_fd_sc_hd__clkinvlp_2 | 0 | `!A` | 1.71% | 2.21% | in the annex |
| sky130_fd_sc_hd__clkinvlp_2 | 1 | `A` | -6.84% | -2.21% | in the annex |

### Points

| Point | x1 | x2 |
| ---: | ---: | ---: |
| 0 | -0.1062 | -0.3767 |
| 1 | -0.9097 | 0.7209 |
| 2 | -0.1829 | 0.035 |
| 3 | -0.065 | -0.0555 |
| 4 | -0.4368 | -0.563 |
| 5 | 0.4272 | -0.7188 |
| 6 | -0.2394 | 0.1762 |
| 7 | 0.6534 | -0.2347 |
| 8 | -0.8306 | -0.5649 |
| 9 | 0.4705 | 0.1847 |
| 10 | 0.109 | -0.0425 |
| 11 | -0.5304 | -0.3843 |
| 12 | 0.5924 | -0.9768 |
| 13 | -0.6138 | 0.152 |
| 14 | 0.4262 | -0.9729 |
| 15 | -0.2316 | 0.774 |

## Distribution over the first parameter

As in section 4 of "Process Variation-Aware Estimation of Static Leakage Power in Nano CMOS", x2 is held at -0.5, 0, 0.5 (-5%, nominal and +5%) while x1 is drawn 1000 times from a Gaussian of sigma 1/3 in coded units (seed 11, rounded to four decimals), and the distribution of P at the same draws is summarised from the table and from the hybrid model. 2 of the draws lie beyond the table, so 864 of the table's 432000 interpolations were extrapolated from the last interval. The nominal is the value at x1 = 0.

Each entry is the largest difference of the hybrid model's figure from the table's over the cell's states and the three levels of x2, with its sign, relative to the table's figure. The sigma's difference is taken relative to the table's mean instead, because x1 leaves some states almost unchanged and their sigma near zero.

| Cell | Nominal | Mean | Median | Sigma | Best | Worst |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2111o_1 | -0.00% | -0.93% | -0.12% | -0.39% | -1.29% | 4.15% |
| sky130_fd_sc_hd__mux4_2 | 0.00% | -1.01% | -0.12% | -0.76% | 1.36% | 6.70% |
| sky130_fd_sc_hd__fa_1 | -0.00% | -0.58% | -0.08% | -0.40% | -0.87% | 4.25% |
| sky130_fd_sc_hd__xnor3_1 | -0.00% | -0.66% | -0.09% | -0.35% | -0.47% | 3.64% |
| sky130_fd_sc_hd__nor4b_4 | -0.00% | -0.93% | -0.10% | -0.14% | -0.70% | 3.20% |
| sky130_fd_sc_hd__ebufn_8 | -0.00% | -0.94% | -0.12% | -0.39% | -0.46% | 4.20% |
| sky130_fd_sc_hd__inv_1 | 0.00% | -0.02% | -0.00% | 0.03% | -0.15% | 0.06% |
| sky130_fd_sc_hd__nand2_1 | -0.01% | -0.53% | -0.04% | 0.32% | -0.94% | 1.69% |
| sky130_fd_sc_hd__nor2_1 | 0.00% | -0.01% | 0.00% | 0.03% | -0.08% | -0.07% |
| sky130_fd_sc_hd__clkinvlp_2 | 0.27% | -0.65% | 0.27% | 0.54% | -3.17% | 1.91% |

The state whose sigma differs most from the table's, relative to its mean, is sky130_fd_sc_hd__mux4_2 state 32 (`A0&!A1&!A2&!A3&!S0&!S1`), in pW:

| Figure | Table at x2 = -0.5 | Table at x2 = 0 | Table at x2 = 0.5 | Hybrid at x2 = -0.5 | Hybrid at x2 = 0 | Hybrid at x2 = 0.5 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| Nominal | 6.846 | 7.451 | 8.117 | 6.846 | 7.451 | 8.117 |
| Mean | 7.031 | 7.616 | 8.261 | 6.96 | 7.569 | 8.239 |
| Median | 6.863 | 7.467 | 8.13 | 6.854 | 7.459 | 8.123 |
| Sigma | 0.5391 | 0.4787 | 0.4181 | 0.4859 | 0.4591 | 0.426 |
| Best | 6.299 | 6.963 | 7.685 | 6.223 | 6.961 | 7.788 |
| Worst | 11.14 | 11.21 | 11.36 | 10.93 | 11.5 | 12.12 |
