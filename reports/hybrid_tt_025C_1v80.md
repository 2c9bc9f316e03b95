# Hybrid model at tt_025C_1v80

Made by `make statistics` (`bin/roleak hybrid -corner tt_025C_1v80`) from commit 928302f.

The hybrid model of a state is its centre run y0, plus for each factor a quadratic in x fitted on the side of nominal that x falls on, plus the 15 cross terms of the response surface. Each side's quadratic has its intercept fixed at y0 and is fitted by least squares to the factor's axial runs at x = 0.25, 0.5, 0.75, 1 on that side, the others at 0.

`sw_nsd_pw_cj` and `sw_psd_nw_cj` are inert, so their piece-wise and cross terms are exactly zero and they need no axial runs. The 4 active factors need 32 axial runs and the centre. The listed cells need 330 axial sessions, counting the centre, of which those at a coded 1 and the centre are the screening's and the design's own. This run started 234, counting the further solves of sessions that failed a check, and took the rest from the cache.

## Unseen points

24 points are drawn uniformly in [-1, 1]^6 with seed 13, each coordinate rounded to four decimals. A point on the face-centred lattice or on an axial run would be refused and drawn again (0 were refused in this run). Each point is a direct ngspice session on every cell, with every factor, inert ones too, at its drawn value: 240 sessions. This run started 241, counting the further solves of sessions that failed a check.

A state passes when at every point the model's error is at most 5% of the direct power or 0.5 pW, whichever is larger. The response surface is judged the same way beside it, so the table shows what the piece-wise terms buy. The correlation is that of the hybrid model's P with the measured P over the 45 design runs, beside the 0.88 to 0.94 of the paper as a comparison only.

| Cell | States | Correlation | Largest piece-wise residual of ln P | Hybrid worst error | Surface worst error | Hybrid misses | Surface misses |
| --- | ---: | --- | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2111o_1 | 32 | 0.9849 to 0.9977 | 0.0119 | 8.97% | 16.15% | 0 | 0 |
| sky130_fd_sc_hd__mux4_2 | 64 | 0.9785 to 0.9939 | 0.00446 | -4.63% | 8.51% | 0 | 28 |
| sky130_fd_sc_hd__fa_1 | 8 | 0.9911 to 0.9930 | 0.00418 | -4.09% | 7.78% | 0 | 1 |
| sky130_fd_sc_hd__xnor3_1 | 8 | 0.9927 to 0.9946 | 0.00283 | 3.73% | 6.60% | 0 | 8 |
| sky130_fd_sc_hd__nor4b_4 | 16 | 0.9910 to 0.9992 | 0.00774 | 9.99% | 11.93% | 1 | 4 |
| sky130_fd_sc_hd__ebufn_8 | 4 | 0.9938 to 0.9949 | 0.00423 | 9.00% | -7.46% | 1 | 3 |
| sky130_fd_sc_hd__inv_1 | 2 | 0.9951 to 0.9993 | 0.00431 | -3.17% | 7.02% | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | 4 | 0.9951 to 0.9996 | 0.00431 | -3.17% | 7.03% | 0 | 1 |
| sky130_fd_sc_hd__nor2_1 | 4 | 0.9951 to 0.9996 | 0.0169 | -7.25% | 18.79% | 0 | 0 |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 0.9621 to 0.9985 | 0.0245 | -12.96% | -27.62% | 0 | 0 |

The worst error is the largest relative error over the cell's states and points, with its sign.

## States that miss

2 states miss the bound. Each is left out of everything that the model feeds and stands on the pending list with its error at the point that misses most, which is the point whose error is largest against its bound.

| Cell | State | When | Hybrid error | Absolute | Point | Bound there | Surface error there | Listed |
| --- | ---: | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__nor4b_4 | 1 | `!A&!B&!C&D_N` | 9.99% | 0.598 pW | 22 | 0.500 pW | 4.94% | yes |
| sky130_fd_sc_hd__ebufn_8 | 2 | `A&!TE_B` | 9.00% | 0.794 pW | 22 | 0.500 pW | 4.63% | yes |

## Points

The factors are in the order of the response surface: x1 (`sw_vth0_sky130_fd_pr__nfet_01v8_mc`), x2 (`sw_activecd`), x3 (`sw_polycd`), x4 (`sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc`), x5 (`sw_nsd_pw_cj`), x6 (`sw_psd_nw_cj`).

| Point | x1 | x2 | x3 | x4 | x5 | x6 |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 0 | 0.42 | 0.6457 | 0.9249 | 0.8519 | 0.6929 | 0.2232 |
| 1 | 0.6505 | 0.6617 | -0.698 | 0.9711 | 0.5048 | 0.6051 |
| 2 | -0.1011 | 0.39 | 0.7722 | 0.4499 | -0.7998 | 0.9688 |
| 3 | 0.7379 | -0.1454 | 0.8561 | 0.3134 | -0.8087 | -0.9997 |
| 4 | 0.7001 | -0.6089 | 0.0019 | -0.184 | -0.769 | 0.6683 |
| 5 | 0.8171 | -0.1762 | 0.2341 | 0.1381 | -0.4659 | -0.5514 |
| 6 | 0.6667 | 0.767 | 0.4988 | -0.577 | 0.5463 | -0.2108 |
| 7 | 0.5873 | -0.0605 | 0.8898 | -0.5775 | 0.0024 | 0.0905 |
| 8 | 0.3467 | 0.9289 | -0.579 | -0.8179 | 0.1476 | 0.3409 |
| 9 | -0.6708 | -0.3505 | 0.3391 | 0.6394 | 0.5747 | 0.521 |
| 10 | 0.1176 | 0.4236 | -0.7051 | 0.6527 | -0.1566 | -0.0802 |
| 11 | -0.6409 | -0.3581 | 0.9175 | 0.0184 | 0.9877 | 0.2041 |
| 12 | 0.7593 | 0.7734 | -0.9244 | -0.5345 | 0.3022 | 0.7994 |
| 13 | -0.9747 | 0.5232 | 0.2595 | -0.5874 | 0.8998 | -0.4256 |
| 14 | -0.6319 | 0.1418 | -0.1393 | 0.9859 | 0.1029 | -0.9369 |
| 15 | 0.9644 | 0.1264 | 0.3451 | 0.369 | 0.9955 | -0.2859 |
| 16 | 0.8793 | 0.0022 | -0.1997 | 0.9699 | -0.8341 | 0.4675 |
| 17 | -0.3635 | 0.9967 | -0.137 | -0.1375 | -0.1406 | 0.8957 |
| 18 | -0.0395 | -0.1606 | 0.4556 | -0.5808 | 0.1592 | -0.7539 |
| 19 | 0.893 | -0.846 | 0.5315 | -0.4175 | 0.3911 | -0.6343 |
| 20 | 0.1393 | -0.922 | -0.2284 | -0.3012 | -0.5447 | -0.6147 |
| 21 | -0.7623 | -0.2967 | -0.744 | 0.0618 | -0.0465 | 0.9087 |
| 22 | 0.715 | -0.9688 | -0.9191 | -0.0067 | 0.8359 | 0.2669 |
| 23 | 0.985 | 0.3428 | -0.1594 | -0.5402 | 0.8519 | 0.5659 |
