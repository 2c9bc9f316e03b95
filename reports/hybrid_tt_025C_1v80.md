# Hybrid model at tt_025C_1v80

Made by `make statistics` (`bin/roleak hybrid -corner tt_025C_1v80`) from commit b8b99e5.

The hybrid model of a state is its centre run y0, plus for each factor a quadratic in x fitted on the side of nominal that x falls on, plus the 15 cross terms of the response surface. Each side's quadratic has its intercept fixed at y0 and is fitted by least squares to the factor's axial runs at x = 0.25, 0.5, 0.75, 1 on that side, the others at 0.

`sw_nsd_pw_cj` and `sw_psd_nw_cj` are inert, so their piece-wise and cross terms are exactly zero and they need no axial runs. The 4 active factors need 32 axial runs and the centre. The listed cells need 330 axial sessions, counting the centre, of which those at a coded 1 and the centre are the screening's and the design's own. This run started 234, counting the further solves of sessions that failed a check, and took the rest from the cache.

## Unseen points

24 points are drawn uniformly in [-1, 1]^6 with seed 13, each coordinate rounded to four decimals. A point on the face-centred lattice or on an axial run would be refused and drawn again (0 were refused in this run). Beside them the gate judges the fixed points of earlier draws in `tests/cases/unseen_points.tcl` (seed 2312 and seed 90017), which that file's generator drew in the same way, so a state that missed at any draw keeps missing whatever seed a run uses. A fixed draw of the run's own seed is left out, since the seeded draw repeats it. Each point is a direct ngspice session on every cell, with every factor, inert ones too, at its drawn value: 720 sessions. This run started 723, counting the further solves of sessions that failed a check.

A state passes when at every point of every draw the model's error is at most 5% of the direct power or 0.5 pW, whichever is larger. The response surface is judged the same way beside it, so the table shows what the piece-wise terms buy. The correlation is that of the hybrid model's P with the measured P over the 45 design runs, beside the 0.88 to 0.94 of the paper as a comparison only.

| Cell | States | Correlation | Largest piece-wise residual of ln P | Hybrid worst error | Surface worst error | Hybrid misses | Surface misses |
| --- | ---: | --- | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2111o_1 | 32 | 0.9849 to 0.9977 | 0.0119 | -14.31% | 16.15% | 0 | 0 |
| sky130_fd_sc_hd__mux4_2 | 64 | 0.9785 to 0.9939 | 0.00446 | -7.25% | 8.51% | 16 | 40 |
| sky130_fd_sc_hd__fa_1 | 8 | 0.9911 to 0.9930 | 0.00418 | -4.86% | 7.78% | 0 | 1 |
| sky130_fd_sc_hd__xnor3_1 | 8 | 0.9927 to 0.9946 | 0.00283 | -4.47% | 6.74% | 0 | 8 |
| sky130_fd_sc_hd__nor4b_4 | 16 | 0.9910 to 0.9992 | 0.00774 | 9.99% | 12.52% | 1 | 4 |
| sky130_fd_sc_hd__ebufn_8 | 4 | 0.9938 to 0.9949 | 0.00423 | 9.00% | -7.46% | 1 | 3 |
| sky130_fd_sc_hd__inv_1 | 2 | 0.9951 to 0.9993 | 0.00431 | -3.17% | 7.14% | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | 4 | 0.9951 to 0.9996 | 0.00431 | -3.17% | 7.14% | 0 | 1 |
| sky130_fd_sc_hd__nor2_1 | 4 | 0.9951 to 0.9996 | 0.0169 | -9.31% | 19.96% | 0 | 0 |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 0.9621 to 0.9985 | 0.0245 | 13.37% | -27.62% | 0 | 0 |

The worst error is the largest relative error over the cell's states and points, with its sign.

## Draws

Each entry gives the hybrid model's worst error over the cell's states at the draw's points, with its sign, and the states that miss at that draw.

| Cell | seed 13, seeded | seed 2312, fixed | seed 90017, fixed |
| --- | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2111o_1 | 8.97%, 0 misses | 5.27%, 0 misses | -14.31%, 0 misses |
| sky130_fd_sc_hd__mux4_2 | -4.63%, 0 misses | 4.51%, 0 misses | -7.25%, 16 misses |
| sky130_fd_sc_hd__fa_1 | -4.09%, 0 misses | 2.50%, 0 misses | -4.86%, 0 misses |
| sky130_fd_sc_hd__xnor3_1 | 3.73%, 0 misses | 2.90%, 0 misses | -4.47%, 0 misses |
| sky130_fd_sc_hd__nor4b_4 | 9.99%, 1 miss | 5.18%, 0 misses | -6.35%, 1 miss |
| sky130_fd_sc_hd__ebufn_8 | 9.00%, 1 miss | 5.00%, 0 misses | -6.59%, 1 miss |
| sky130_fd_sc_hd__inv_1 | -3.17%, 0 misses | -2.51%, 0 misses | -3.17%, 0 misses |
| sky130_fd_sc_hd__nand2_1 | -3.17%, 0 misses | -2.51%, 0 misses | -3.17%, 0 misses |
| sky130_fd_sc_hd__nor2_1 | -7.25%, 0 misses | 7.29%, 0 misses | -9.31%, 0 misses |
| sky130_fd_sc_hd__clkinvlp_2 | -12.96%, 0 misses | 13.37%, 0 misses | 12.22%, 0 misses |

## States that miss

18 states miss the bound. Each is left out of everything that the model feeds and stands on the pending list with its error at the point that misses most, which is the point whose error is largest against its bound. The last column but one names every draw at which the state misses, with its worst point there.

| Cell | State | When | Hybrid error | Absolute | Draw | Point | Bound there | Surface error there | Misses at | Listed |
| --- | ---: | --- | ---: | ---: | --- | ---: | ---: | ---: | --- | --- |
| sky130_fd_sc_hd__mux4_2 | 0 | `!A0&!A1&!A2&!A3&!S0&!S1` | -5.52% | -0.605 pW | seed 90017 | 2 | 0.548 pW | 5.39% | seed 90017 at point 2 | yes |
| sky130_fd_sc_hd__mux4_2 | 4 | `!A0&!A1&!A2&A3&!S0&!S1` | -5.53% | -0.608 pW | seed 90017 | 2 | 0.550 pW | 5.39% | seed 90017 at point 2 | yes |
| sky130_fd_sc_hd__mux4_2 | 9 | `!A0&!A1&A2&!A3&!S0&S1` | -5.09% | -0.671 pW | seed 90017 | 12 | 0.659 pW | 3.21% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 13 | `!A0&!A1&A2&A3&!S0&S1` | -5.04% | -0.664 pW | seed 90017 | 12 | 0.659 pW | 3.18% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 16 | `!A0&A1&!A2&!A3&!S0&!S1` | -5.53% | -0.608 pW | seed 90017 | 2 | 0.550 pW | 5.39% | seed 90017 at point 2 | yes |
| sky130_fd_sc_hd__mux4_2 | 18 | `!A0&A1&!A2&!A3&S0&!S1` | -5.09% | -0.671 pW | seed 90017 | 12 | 0.659 pW | 3.21% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 20 | `!A0&A1&!A2&A3&!S0&!S1` | -5.53% | -0.610 pW | seed 90017 | 2 | 0.552 pW | 5.40% | seed 90017 at point 2 | yes |
| sky130_fd_sc_hd__mux4_2 | 25 | `!A0&A1&A2&!A3&!S0&S1` | -5.07% | -0.670 pW | seed 90017 | 12 | 0.662 pW | 3.20% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 26 | `!A0&A1&A2&!A3&S0&!S1` | -5.07% | -0.670 pW | seed 90017 | 12 | 0.662 pW | 3.20% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 29 | `!A0&A1&A2&A3&!S0&S1` | -5.01% | -0.664 pW | seed 90017 | 12 | 0.662 pW | 3.18% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 32 | `A0&!A1&!A2&!A3&!S0&!S1` | -7.25% | -0.804 pW | seed 90017 | 12 | 0.554 pW | 3.79% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 36 | `A0&!A1&!A2&A3&!S0&!S1` | -7.22% | -0.804 pW | seed 90017 | 12 | 0.557 pW | 3.80% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 48 | `A0&A1&!A2&!A3&!S0&!S1` | -7.18% | -0.796 pW | seed 90017 | 12 | 0.554 pW | 3.78% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 50 | `A0&A1&!A2&!A3&S0&!S1` | -5.04% | -0.664 pW | seed 90017 | 12 | 0.659 pW | 3.18% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 52 | `A0&A1&!A2&A3&!S0&!S1` | -7.15% | -0.796 pW | seed 90017 | 12 | 0.557 pW | 3.79% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__mux4_2 | 58 | `A0&A1&A2&!A3&S0&!S1` | -5.01% | -0.664 pW | seed 90017 | 12 | 0.662 pW | 3.18% | seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__nor4b_4 | 1 | `!A&!B&!C&D_N` | 9.99% | 0.598 pW | seed 13 | 22 | 0.500 pW | 4.94% | seed 13 at point 22, seed 90017 at point 12 | yes |
| sky130_fd_sc_hd__ebufn_8 | 2 | `A&!TE_B` | 9.00% | 0.794 pW | seed 13 | 22 | 0.500 pW | 4.63% | seed 13 at point 22, seed 90017 at point 21 | yes |

## Where the misses lie

The state of sky130_fd_sc_hd__mux4_2 that lies furthest past its bound is 32 (`A0&!A1&!A2&!A3&!S0&!S1`), at point 12 of seed 90017. There the direct run gives -25.2253 in ln P (11.09 pW). Each row gives a term's part of ln P in the hybrid model and in the response surface, so the row whose parts differ most shows which part of the hybrid model falls short.

| Term | x | Hybrid model | Response surface |
| --- | ---: | ---: | ---: |
| Centre | | -25.6226 | -25.6272 |
| x1 `sw_vth0_sky130_fd_pr__nfet_01v8_mc`, minus side | -0.7907 | 0.2205 | 0.2743 |
| x2 `sw_activecd`, minus side | -0.4577 | -0.0776 | -0.0605 |
| x3 `sw_polycd`, minus side | -0.9604 | 0.1290 | 0.1762 |
| x4 `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc`, minus side | -0.615 | -0.0061 | -0.0071 |
| x1 x2 | | 0.0204 | 0.0204 |
| x1 x3 | | 0.0474 | 0.0474 |
| x1 x4 | | 0.0032 | 0.0032 |
| x2 x3 | | -0.0052 | -0.0052 |
| x2 x4 | | -0.0022 | -0.0022 |
| x3 x4 | | -0.0074 | -0.0074 |
| Sum, ln P | | -25.3007 | -25.1882 |
| Power | | 10.28 pW | 11.51 pW |
| Error against the direct run | | -7.25% | 3.79% |

## Points

The factors are in the order of the response surface: x1 (`sw_vth0_sky130_fd_pr__nfet_01v8_mc`), x2 (`sw_activecd`), x3 (`sw_polycd`), x4 (`sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc`), x5 (`sw_nsd_pw_cj`), x6 (`sw_psd_nw_cj`).

| Draw | Point | x1 | x2 | x3 | x4 | x5 | x6 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| seed 13 | 0 | 0.42 | 0.6457 | 0.9249 | 0.8519 | 0.6929 | 0.2232 |
| seed 13 | 1 | 0.6505 | 0.6617 | -0.698 | 0.9711 | 0.5048 | 0.6051 |
| seed 13 | 2 | -0.1011 | 0.39 | 0.7722 | 0.4499 | -0.7998 | 0.9688 |
| seed 13 | 3 | 0.7379 | -0.1454 | 0.8561 | 0.3134 | -0.8087 | -0.9997 |
| seed 13 | 4 | 0.7001 | -0.6089 | 0.0019 | -0.184 | -0.769 | 0.6683 |
| seed 13 | 5 | 0.8171 | -0.1762 | 0.2341 | 0.1381 | -0.4659 | -0.5514 |
| seed 13 | 6 | 0.6667 | 0.767 | 0.4988 | -0.577 | 0.5463 | -0.2108 |
| seed 13 | 7 | 0.5873 | -0.0605 | 0.8898 | -0.5775 | 0.0024 | 0.0905 |
| seed 13 | 8 | 0.3467 | 0.9289 | -0.579 | -0.8179 | 0.1476 | 0.3409 |
| seed 13 | 9 | -0.6708 | -0.3505 | 0.3391 | 0.6394 | 0.5747 | 0.521 |
| seed 13 | 10 | 0.1176 | 0.4236 | -0.7051 | 0.6527 | -0.1566 | -0.0802 |
| seed 13 | 11 | -0.6409 | -0.3581 | 0.9175 | 0.0184 | 0.9877 | 0.2041 |
| seed 13 | 12 | 0.7593 | 0.7734 | -0.9244 | -0.5345 | 0.3022 | 0.7994 |
| seed 13 | 13 | -0.9747 | 0.5232 | 0.2595 | -0.5874 | 0.8998 | -0.4256 |
| seed 13 | 14 | -0.6319 | 0.1418 | -0.1393 | 0.9859 | 0.1029 | -0.9369 |
| seed 13 | 15 | 0.9644 | 0.1264 | 0.3451 | 0.369 | 0.9955 | -0.2859 |
| seed 13 | 16 | 0.8793 | 0.0022 | -0.1997 | 0.9699 | -0.8341 | 0.4675 |
| seed 13 | 17 | -0.3635 | 0.9967 | -0.137 | -0.1375 | -0.1406 | 0.8957 |
| seed 13 | 18 | -0.0395 | -0.1606 | 0.4556 | -0.5808 | 0.1592 | -0.7539 |
| seed 13 | 19 | 0.893 | -0.846 | 0.5315 | -0.4175 | 0.3911 | -0.6343 |
| seed 13 | 20 | 0.1393 | -0.922 | -0.2284 | -0.3012 | -0.5447 | -0.6147 |
| seed 13 | 21 | -0.7623 | -0.2967 | -0.744 | 0.0618 | -0.0465 | 0.9087 |
| seed 13 | 22 | 0.715 | -0.9688 | -0.9191 | -0.0067 | 0.8359 | 0.2669 |
| seed 13 | 23 | 0.985 | 0.3428 | -0.1594 | -0.5402 | 0.8519 | 0.5659 |
| seed 2312 | 0 | -0.7693 | 0.919 | -0.2018 | 0.5157 | -0.5327 | 0.5343 |
| seed 2312 | 1 | 0.0705 | 0.0666 | -0.98 | 0.3136 | 0.7813 | -0.6162 |
| seed 2312 | 2 | 0.8614 | 0.2066 | 0.3337 | 0.3948 | 0.5964 | -0.086 |
| seed 2312 | 3 | 0.0785 | -0.5449 | 0.637 | 0.428 | -0.6616 | -0.3243 |
| seed 2312 | 4 | -0.4813 | 0.2457 | 0.7213 | 0.581 | -0.6947 | 0.3235 |
| seed 2312 | 5 | -0.5963 | 0.5826 | 0.4759 | 0.6426 | 0.7551 | 0.3207 |
| seed 2312 | 6 | 0.6421 | -0.4431 | 0.326 | -0.6922 | 0.3125 | 0.5817 |
| seed 2312 | 7 | 0.5174 | -0.3781 | -0.9005 | -0.3211 | -0.1142 | 0.0109 |
| seed 2312 | 8 | 0.9663 | -0.7281 | 0.0317 | 0.469 | 0.1692 | 0.2413 |
| seed 2312 | 9 | 0.9293 | 0.6564 | -0.2373 | -0.8217 | -0.9505 | 0.1159 |
| seed 2312 | 10 | -0.0861 | 0.334 | 0.2083 | -0.7669 | -0.8518 | -0.3478 |
| seed 2312 | 11 | 0.5489 | -0.5381 | 0.0157 | 0.2696 | -0.7267 | 0.2262 |
| seed 2312 | 12 | 0.4919 | 0.5519 | 0.5975 | 0.0913 | 0.5883 | 0.2419 |
| seed 2312 | 13 | 0.4258 | 0.8272 | 0.6895 | 0.3723 | 0.4173 | -0.2253 |
| seed 2312 | 14 | 0.0088 | -0.6978 | -0.6949 | 0.4932 | -0.2421 | -0.7069 |
| seed 2312 | 15 | -0.5679 | 0.0945 | 0.3776 | 0.3092 | 0.8187 | 0.4615 |
| seed 2312 | 16 | 0.1452 | 0.3231 | -0.2153 | -0.5064 | 0.6499 | -0.93 |
| seed 2312 | 17 | -0.4127 | -0.1988 | 0.3318 | -0.6759 | -0.1594 | 0.2961 |
| seed 2312 | 18 | -0.0279 | 0.5882 | -0.8948 | -0.6043 | -0.2299 | 0.3031 |
| seed 2312 | 19 | 0.5912 | -0.235 | 0.763 | -0.1811 | 0.0957 | -0.2607 |
| seed 2312 | 20 | 0.6956 | 0.8702 | 0.692 | -0.724 | -0.7942 | -0.1629 |
| seed 2312 | 21 | 0.3476 | -0.5373 | -0.6972 | 0.4448 | 0.1194 | 0.1493 |
| seed 2312 | 22 | -0.4551 | -0.9928 | -0.158 | -0.1975 | -0.8074 | 0.1509 |
| seed 2312 | 23 | 0.9418 | -0.3378 | 0.8104 | 0.6197 | 0.0528 | -0.1972 |
| seed 90017 | 0 | 0.2742 | -0.3514 | -0.3821 | -0.7832 | -0.9018 | 0.6304 |
| seed 90017 | 1 | -0.2696 | -0.5509 | -0.4992 | 0.413 | -0.3929 | -0.9849 |
| seed 90017 | 2 | -0.8447 | -0.088 | -0.9554 | 0.7082 | 0.9353 | 0.8533 |
| seed 90017 | 3 | 0.8754 | 0.6699 | -0.5615 | 0.8209 | -0.7961 | -0.19 |
| seed 90017 | 4 | 0.0955 | -0.1929 | 0.6465 | -0.9718 | -0.8525 | -0.2996 |
| seed 90017 | 5 | 0.5619 | -0.5377 | 0.2263 | 0.766 | 0.3207 | -0.5481 |
| seed 90017 | 6 | 0.6054 | -0.5753 | 0.3822 | 0.3987 | -0.5418 | 0.4426 |
| seed 90017 | 7 | 0.6644 | 0.4951 | 0.9303 | 0.7248 | 0.3632 | 0.0662 |
| seed 90017 | 8 | -0.109 | 0.1208 | 0.9606 | 0.4824 | -0.4219 | 0.9113 |
| seed 90017 | 9 | -0.0427 | 0.6705 | -0.3481 | -0.6286 | 0.6381 | -0.6852 |
| seed 90017 | 10 | 0.2748 | -0.8926 | -0.2235 | 0.126 | -0.4015 | 0.0602 |
| seed 90017 | 11 | 0.006 | 0.789 | 0.341 | -0.6989 | -0.3525 | -0.8552 |
| seed 90017 | 12 | -0.7907 | -0.4577 | -0.9604 | -0.615 | -0.1801 | -0.5413 |
| seed 90017 | 13 | 0.0054 | 0.2598 | -0.97 | -0.2743 | 0.3617 | -0.9959 |
| seed 90017 | 14 | 0.2197 | 0.4442 | -0.1763 | -0.6002 | 0.2099 | 0.0067 |
| seed 90017 | 15 | -0.6555 | -0.3208 | -0.2823 | -0.4573 | 0.4442 | -0.4506 |
| seed 90017 | 16 | -0.4735 | -0.7342 | 0.1542 | -0.0161 | 0.0355 | 0.9921 |
| seed 90017 | 17 | 0.0498 | -0.1776 | 0.3022 | -0.6873 | -0.2004 | 0.1427 |
| seed 90017 | 18 | 0.3698 | 0.4191 | -0.8809 | 0.9485 | 0.0317 | -0.8827 |
| seed 90017 | 19 | 0.7596 | 0.5862 | -0.4938 | -0.9057 | 0.3417 | 0.3543 |
| seed 90017 | 20 | 0.2026 | -0.9698 | -0.1266 | -0.3539 | 0.6606 | 0.4024 |
| seed 90017 | 21 | -0.8982 | 0.414 | 0.9129 | -0.5231 | -0.2665 | 0.4221 |
| seed 90017 | 22 | 0.4842 | 0.7644 | 0.7433 | -0.623 | -0.0433 | 0.5565 |
| seed 90017 | 23 | -0.6317 | 0.6135 | -0.9273 | 0.2139 | -0.6817 | -0.6502 |
