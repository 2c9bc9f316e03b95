# Response surface at tt_025C_1v80

Made by `make statistics` (`bin/roleak rsm -corner tt_025C_1v80`) from commit b8b99e5.

The response is ln P of every state. The design is face-centred central composite over the 6 kept factors: the 2^(6-1) fraction whose last factor is the product of the others, 12 axial runs at a coded 1 and one centre run, 45 runs. The paper used 52, because it replicated the centre run, which carries no information in a deterministic simulator, and the full factorial with the same axial and centre runs would take 77.

| Factor | Name | Inert |
| ---: | --- | --- |
| x1 | `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | no |
| x2 | `sw_activecd` | no |
| x3 | `sw_polycd` | no |
| x4 | `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | no |
| x5 | `sw_nsd_pw_cj` | yes |
| x6 | `sw_psd_nw_cj` | yes |

Every term of an inert factor is set to exactly zero, so each state's fit has 15 of the 28 terms. An inert factor stays at its nominal value in the decks, so design runs that differ only in inert factors share one session: the 45 runs of the listed cells need 250 leakage sessions, of which this run started 164 and took the rest from the cache.

## Fit

The residual is the fitted ln P less the measured one at each design run.

| Cell | States | RMS residual of ln P | Largest residual | State |
| --- | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2111o_1 | 32 | 0.0364 | 0.118 | `A1&!A2&B1&!C1&!D1` |
| sky130_fd_sc_hd__mux4_2 | 64 | 0.0178 | 0.0635 | `!A0&!A1&!A2&!A3&!S0&!S1` |
| sky130_fd_sc_hd__fa_1 | 8 | 0.0158 | 0.0498 | `!A&!B&!CIN` |
| sky130_fd_sc_hd__xnor3_1 | 8 | 0.0139 | 0.0323 | `A&!B&C` |
| sky130_fd_sc_hd__nor4b_4 | 16 | 0.0142 | 0.0695 | `A&!B&!C&D_N` |
| sky130_fd_sc_hd__ebufn_8 | 4 | 0.0237 | 0.0583 | `A&!TE_B` |
| sky130_fd_sc_hd__inv_1 | 2 | 0.0117 | 0.0375 | `A` |
| sky130_fd_sc_hd__nand2_1 | 4 | 0.0135 | 0.0375 | `A&B` |
| sky130_fd_sc_hd__nor2_1 | 4 | 0.016 | 0.107 | `A&!B` |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 0.0455 | 0.208 | `A` |

By hand, the coefficient of x1 in sky130_fd_sc_hd__a2111o_1 state `!A1&!A2&!B1&!C1&!D1` is the sum of x1 times ln P over the runs, -12.31631428, over the sum of x1 squared, 34: -0.3622445377. The fit gives -0.3622445377.

## Two-parameter probes

### `sw_vth0_sky130_fd_pr__nfet_01v8_mc` against `sw_polycd`

sky130_fd_sc_hd__a2111o_1 on a 5 by 5 grid of the two in coded units, rows the first and columns the second, the other factors at nominal: 25 direct sessions against the surface. It is a study of how strongly the two couple, not a gate.

The largest error of the surface is 12.31%, in state `A1&A2&!B1&!C1&!D1` at (1, -1) (4.299e-13 W direct, 4.829e-13 W from the surface).

| First \\ second | -1 | -0.5 | 0 | 0.5 | 1 |
| ---: | ---: | ---: | ---: | ---: | ---: |
| -1 | 2.9% | 4.2% | 4.9% | 8.8% | 3.7% |
| -0.5 | 3.7% | 3.7% | 3.5% | 10.3% | 6.5% |
| 0 | 6.0% | 3.2% | 0.5% | 7.9% | 5.1% |
| 0.5 | 9.1% | 6.7% | 4.0% | 5.4% | 2.3% |
| 1 | 12.3% | 11.3% | 3.9% | 5.1% | 2.2% |

Each grid entry is the largest error of the surface over the cell's states.

14 of 32 states miss 5% somewhere on the grid.

| State | Worst error | At |
| --- | ---: | --- |
| `!A1&!A2&!B1&C1&!D1` | 10.88% | (1, -1) |
| `!A1&!A2&B1&!C1&!D1` | 12.16% | (1, -1) |
| `!A1&!A2&B1&C1&!D1` | -5.52% | (-0.5, 0.5) |
| `!A1&A2&!B1&!C1&!D1` | -5.06% | (1, 0.5) |
| `!A1&A2&!B1&C1&!D1` | 10.88% | (1, -1) |
| `!A1&A2&B1&!C1&!D1` | 12.16% | (1, -1) |
| `!A1&A2&B1&C1&!D1` | -5.52% | (-0.5, 0.5) |
| `A1&!A2&!B1&C1&!D1` | 10.88% | (1, -1) |
| `A1&!A2&B1&!C1&!D1` | 12.16% | (1, -1) |
| `A1&!A2&B1&C1&!D1` | -5.52% | (-0.5, 0.5) |
| `A1&A2&!B1&!C1&!D1` | 12.31% | (1, -1) |
| `A1&A2&!B1&C1&!D1` | -5.58% | (-0.5, 0.5) |
| `A1&A2&B1&!C1&!D1` | -5.94% | (-0.5, 0.5) |
| `A1&A2&B1&C1&!D1` | -5.48% | (-0.5, 0.5) |

### `sw_vth0_sky130_fd_pr__nfet_01v8_mc` against `sw_activecd`

sky130_fd_sc_hd__a2111o_1 on a 5 by 5 grid of the two in coded units, rows the first and columns the second, the other factors at nominal: 25 direct sessions against the surface. It is a study of how strongly the two couple, not a gate.

The largest error of the surface is 7.78%, in state `!A1&A2&!B1&!C1&!D1` at (-1, 1) (5.919e-12 W direct, 6.379e-12 W from the surface).

| First \\ second | -1 | -0.5 | 0 | 0.5 | 1 |
| ---: | ---: | ---: | ---: | ---: | ---: |
| -1 | 4.6% | 4.4% | 4.9% | 6.0% | 7.8% |
| -0.5 | 4.8% | 4.1% | 3.5% | 4.1% | 5.1% |
| 0 | 2.8% | 1.5% | 0.5% | 1.4% | 3.0% |
| 0.5 | 3.2% | 3.8% | 4.0% | 3.9% | 4.4% |
| 1 | 5.0% | 4.0% | 3.9% | 3.6% | 4.2% |

Each grid entry is the largest error of the surface over the cell's states.

7 of 32 states miss 5% somewhere on the grid.

| State | Worst error | At |
| --- | ---: | --- |
| `!A1&!A2&!B1&!C1&!D1` | 7.41% | (-1, 1) |
| `!A1&!A2&!B1&!C1&D1` | 5.12% | (-1, 1) |
| `!A1&A2&!B1&!C1&!D1` | 7.78% | (-1, 1) |
| `!A1&A2&!B1&!C1&D1` | 5.12% | (-1, 1) |
| `A1&!A2&!B1&!C1&!D1` | 7.51% | (-1, 1) |
| `A1&!A2&!B1&!C1&D1` | 5.12% | (-1, 1) |
| `A1&A2&B1&C1&!D1` | -5.05% | (1, -1) |
