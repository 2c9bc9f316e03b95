# Hard points of the leakage solver at tt_025C_1v80

Every cell is solved at each point of tests/cases/hard_points.txt, which its generator tests/cases/hard_points.tcl writes, with the leakage stage's settings in turn. A cell point is answered when a setting gives a session that passes every check of the leakage stage. This report was written by bin/roleak hard-points -corner tt_025C_1v80 from commit b8b99e5.

| Point | `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | `sw_activecd` | `sw_polycd` | `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | `sw_nsd_pw_cj` | `sw_psd_nw_cj` |
|---|---|---|---|---|---|---|
| seed14_unseen_13 | 0.5657 | 0.1789 | 0.5102 | -0.5557 | 0.2767 | -0.6891 |
| seed7_mc_103 | 0.2696 | 0.0485 | 0.4881 | 0.4123 | -0.1237 | -0.2135 |
| seed8_mc_141 | 0.5939 | 0.1138 | -0.0446 | 0.3615 | 0.5008 | -0.509 |
| corner_mmmm | -1.2 | -1.2 | -1.2 | -1.2 | 0 | 0 |
| corner_pmmm | 1.2 | -1.2 | -1.2 | -1.2 | 0 | 0 |
| corner_mpmm | -1.2 | 1.2 | -1.2 | -1.2 | 0 | 0 |
| corner_ppmm | 1.2 | 1.2 | -1.2 | -1.2 | 0 | 0 |
| corner_mmpm | -1.2 | -1.2 | 1.2 | -1.2 | 0 | 0 |
| corner_pmpm | 1.2 | -1.2 | 1.2 | -1.2 | 0 | 0 |
| corner_mppm | -1.2 | 1.2 | 1.2 | -1.2 | 0 | 0 |
| corner_pppm | 1.2 | 1.2 | 1.2 | -1.2 | 0 | 0 |
| corner_mmmp | -1.2 | -1.2 | -1.2 | 1.2 | 0 | 0 |
| corner_pmmp | 1.2 | -1.2 | -1.2 | 1.2 | 0 | 0 |
| corner_mpmp | -1.2 | 1.2 | -1.2 | 1.2 | 0 | 0 |
| corner_ppmp | 1.2 | 1.2 | -1.2 | 1.2 | 0 | 0 |
| corner_mmpp | -1.2 | -1.2 | 1.2 | 1.2 | 0 | 0 |
| corner_pmpp | 1.2 | -1.2 | 1.2 | 1.2 | 0 | 0 |
| corner_mppp | -1.2 | 1.2 | 1.2 | 1.2 | 0 | 0 |
| corner_pppp | 1.2 | 1.2 | 1.2 | 1.2 | 0 | 0 |

| Point | a2111o_1 | mux4_2 | fa_1 | xnor3_1 | nor4b_4 | ebufn_8 | inv_1 | nand2_1 | nor2_1 | clkinvlp_2 |
|---|---|---|---|---|---|---|---|---|---|---|
| seed14_unseen_13 | default | default | default | default | default | default | default | default | default | default |
| seed7_mc_103 | default | vntol_1e-4 | default | default | default | default | default | default | default | default |
| seed8_mc_141 | default | vntol_1e-4 | default | default | default | default | default | default | default | default |
| corner_mmmm | default | default | default | default | reltol_1e-5 | default | default | default | default | default |
| corner_pmmm | default | default | default | default | default | default | default | default | default | default |
| corner_mpmm | default | default | default | default | default | default | default | default | default | default |
| corner_ppmm | default | default | default | default | default | default | default | default | default | abstol_1e-18 |
| corner_mmpm | default | default | default | default | default | default | default | default | default | default |
| corner_pmpm | default | default | reltol_1e-5 | default | default | default | default | reltol_1e-5 | default | default |
| corner_mppm | default | default | default | default | default | default | default | default | default | default |
| corner_pppm | default | default | reltol_1e-5 | default | reltol_1e-5 | default | default | default | default | default |
| corner_mmmp | default | default | default | default | default | default | default | default | default | default |
| corner_pmmp | default | default | default | default | default | default | default | default | default | default |
| corner_mpmp | default | default | default | default | default | default | default | default | default | default |
| corner_ppmp | default | default | default | default | default | default | default | default | default | default |
| corner_mmpp | default | default | default | default | default | default | default | default | default | default |
| corner_pmpp | default | default | reltol_1e-5 | default | default | default | default | default | default | default |
| corner_mppp | default | default | default | default | default | default | default | default | default | default |
| corner_pppp | default | default | reltol_1e-5 | default | default | default | default | default | default | default |

| Setting | Cell points |
|---|---|
| default | 180 |
| vntol_1e-4 | 2 |
| reltol_1e-5 | 7 |
| abstol_1e-18 | 1 |
