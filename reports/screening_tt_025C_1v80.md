# Process parameters and screening at tt_025C_1v80

Made by `make statistics` (`bin/roleak screening -corner tt_025C_1v80`) from commit b8b99e5.

The kit's process Monte Carlo block in `continuous/models_global.spice` lists its varied parameters. These 7 are reached by the device models of the listed cells, directly or through the kit's `sw_func_*` and `sw_tox_lv` definitions. A coded value of 1 moves a parameter by 10% of its reference quantity, taken as 3 sigma. Devices that no listed parameter reaches: sky130_fd_pr__special_nfet_01v8.

| Parameter | Moves | Nominal | Coded 1 | Reference quantity | Kit sigma | Sigma used |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| `sw_tox_lv_mc` | cgso | 0 | 4.148e-10 | sw_tox_lv_nom, 4.148e-09 m | 3.75e-11 | 1.383e-10 |
| `sw_polycd` | leff | 0 | 6.307e-09 | Leff of sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15, 0.1261 um, moved by twice the parameter | 1.5e-09 | 2.102e-09 |
| `sw_activecd` | weff | 0 | 1.881e-08 | Weff of the narrowest device (w = 0.42), 0.3763 um, moved by twice the parameter | 5e-09 | 6.271e-09 |
| `sw_nsd_pw_cj` | capbd | 0.00135 | 0.001485 | its nominal value, 0.00135 | 3.375e-05 | 4.5e-05 |
| `sw_psd_nw_cj` | capbd | 0.0007408 | 0.0008149 | its nominal value, 0.0007408 | 1.852e-05 | 2.469e-05 |
| `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | delvto | 0 | 0.01874 | \|Vth\| of sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 at the corner, 0.7771 V, through a delvto ratio of 4.147 | 0.006 | 0.006246 |
| `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | delvto | 0 | 0.01821 | \|Vth\| of sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 at the corner, 0.8219 V, through a delvto ratio of 4.513 | 0.009 | 0.006071 |

The Vth parameters reach each size of device through the kit's width and length factor. At a coded 1 the sizes of the listed cells receive these shifts:

| Device | W (um) | L (um) | delvto at 1 (V) | Share of its own \|Vth\| |
| --- | ---: | ---: | ---: | ---: |
| sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.0777 | 10.0% |
| sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.0822 | 10.0% |
| sky130_fd_pr__pfet_01v8_hvt | 0.54 | 0.15 | 0.0713 | 8.8% |
| sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | 0.0629 | 8.2% |
| sky130_fd_pr__nfet_01v8 | 0.6 | 0.15 | 0.0592 | 7.7% |
| sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 0.0567 | 7.4% |
| sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.0656 | 8.0% |
| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.0561 | 7.3% |
| sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 0.0587 | 7.0% |
| sky130_fd_pr__pfet_01v8_hvt | 0.94 | 0.15 | 0.0564 | 6.6% |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.0553 | 6.4% |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.25 | 0.0401 | 4.2% |

## Reach

Each parameter at a coded -1 and +1 on the smallest device of each model it reaches, against the change it is meant to make (a shift, or a ratio for the oxide and junction parameters).

| Parameter | x | Device | Quantity | Intended | Found | Missed share |
| --- | ---: | --- | --- | ---: | ---: | ---: |
| `sw_tox_lv_mc` | -1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | cgso | 1.111 | 1.111 | 4.1e-06 |
| `sw_tox_lv_mc` | -1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | cgso | 1.111 | 1.111 | 5.1e-06 |
| `sw_tox_lv_mc` | 1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | cgso | 0.9091 | 0.9091 | 1.2e-05 |
| `sw_tox_lv_mc` | 1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | cgso | 0.9091 | 0.9091 | 8.4e-06 |
| `sw_polycd` | -1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | leff | -1.261e-08 | -1.261e-08 | 1.0e-15 |
| `sw_polycd` | -1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | leff | -1.261e-08 | -1.261e-08 | 1.0e-15 |
| `sw_polycd` | 1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | leff | 1.261e-08 | 1.261e-08 | 1.0e-15 |
| `sw_polycd` | 1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | leff | 1.261e-08 | 1.261e-08 | 1.0e-15 |
| `sw_activecd` | -1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | weff | 3.763e-08 | 3.763e-08 | 8.8e-16 |
| `sw_activecd` | -1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | weff | 3.763e-08 | 3.763e-08 | 5.3e-16 |
| `sw_activecd` | 1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | weff | -3.763e-08 | -3.763e-08 | 5.3e-16 |
| `sw_activecd` | 1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | weff | -3.763e-08 | -3.763e-08 | 5.3e-16 |
| `sw_nsd_pw_cj` | -1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | capbd | 0.9 | 0.9 | 1.4e-12 |
| `sw_nsd_pw_cj` | 1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | capbd | 1.1 | 1.1 | 1.4e-12 |
| `sw_psd_nw_cj` | -1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | capbd | 0.9 | 0.9 | 2.1e-12 |
| `sw_psd_nw_cj` | 1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | capbd | 1.1 | 1.1 | 1.4e-12 |
| `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | -1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | delvto | -0.07771 | -0.07771 | 1.5e-12 |
| `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | 1 | sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 | delvto | 0.07771 | 0.07771 | 1.3e-12 |
| `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | -1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | delvto | -0.08219 | -0.08219 | 1.2e-13 |
| `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | 1 | sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 | delvto | 0.08219 | 0.08219 | 2.4e-13 |

## Ranking

Each parameter alone at a coded -1 and +1 on every listed cell (150 leakage sessions with the centre), ranked by the largest change of ln P over all states, ties broken by name. An inert parameter left every state's power exactly unchanged, and all of its response-surface terms are set to zero.

| Rank | Parameter | Largest change of ln P | Where | Kept | Inert |
| ---: | --- | ---: | --- | --- | --- |
| 1 | `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | 1.614 | sky130_fd_sc_hd__clkinvlp_2 `!A` at -1 | yes | no |
| 2 | `sw_activecd` | 1.337 | sky130_fd_sc_hd__clkinvlp_2 `A` at -1 | yes | no |
| 3 | `sw_polycd` | 0.8484 | sky130_fd_sc_hd__nor2_1 `A&!B` at -1 | yes | no |
| 4 | `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | 0.4485 | sky130_fd_sc_hd__nor2_1 `A&!B` at +1 | yes | no |
| 5 | `sw_nsd_pw_cj` | 0 | no state moved | yes | yes |
| 6 | `sw_psd_nw_cj` | 0 | no state moved | yes | yes |
| 7 | `sw_tox_lv_mc` | 0 | no state moved | no | not kept |
