# Library leakage QA at tt_025C_1v80

Made by `make library-qa CORNER=tt_025C_1v80` from commit db9648e in 391 s.

The run takes every cell of the shipped corner that has a function, no ff, latch or statetable group, and shipped leakage.

The run writes views and the netlist with layout junction geometry, measures each state's leakage on that netlist and on the kit's own, and holds both against the shipped tables. A cell's kit median is the median of its states' absolute errors.

| Cells | Count |
| --- | ---: |
| taken | 347 |
| compared | 345 |
| refused | 2 |

The median of the cells' kit medians is 67.27% on the layout netlist and 66.95% on the kit netlist.

## Kit medians

| Kit median | Layout netlist | Kit netlist |
| --- | ---: | ---: |
| at most 10% | 3 | 5 |
| over 10% to 25% | 24 | 24 |
| over 25% to 50% | 83 | 90 |
| over 50% to 100% | 132 | 121 |
| over 100% | 103 | 105 |

## The 20 worst states

Leakage power is in pW, measured on the layout netlist.

| Cell | When | Measured | Shipped | Error |
| --- | --- | ---: | ---: | ---: |
| sky130_fd_sc_hd__a211oi_4 | `A1&A2&B1&C1` | 10.8 | 0.09336 | 11466.54% |
| sky130_fd_sc_hd__a2111oi_1 | `A1&A2&B1&C1&D1` | 2.701 | 0.02721 | 9826.44% |
| sky130_fd_sc_hd__a2111oi_1 | `!A1&A2&B1&C1&D1` | 2.701 | 0.02926 | 9131.35% |
| sky130_fd_sc_hd__a2111oi_1 | `!A1&!A2&B1&C1&D1` | 2.701 | 0.02926 | 9131.35% |
| sky130_fd_sc_hd__a2111oi_1 | `A1&!A2&B1&C1&D1` | 2.701 | 0.02926 | 9131.32% |
| sky130_fd_sc_hd__a2111oi_4 | `A1&A2&B1&C1&D1` | 10.8 | 0.1269 | 8409.79% |
| sky130_fd_sc_hd__a2111oi_0 | `A1&A2&B1&C1&D1` | 2.573 | 0.03106 | 8184.04% |
| sky130_fd_sc_hd__a2111oi_0 | `!A1&A2&B1&C1&D1` | 2.573 | 0.03499 | 7254.21% |
| sky130_fd_sc_hd__a2111oi_0 | `!A1&!A2&B1&C1&D1` | 2.573 | 0.03499 | 7254.21% |
| sky130_fd_sc_hd__a2111oi_0 | `A1&!A2&B1&C1&D1` | 2.573 | 0.03499 | 7254.21% |
| sky130_fd_sc_hd__nor4_1 | `A&B&C&D` | 2.7 | 0.03816 | 6975.60% |
| sky130_fd_sc_hd__a2111oi_4 | `!A1&A2&B1&C1&D1` | 10.8 | 0.1528 | 6967.44% |
| sky130_fd_sc_hd__a2111oi_4 | `A1&!A2&B1&C1&D1` | 10.8 | 0.1528 | 6967.44% |
| sky130_fd_sc_hd__a2111oi_4 | `!A1&!A2&B1&C1&D1` | 10.8 | 0.1528 | 6967.44% |
| sky130_fd_sc_hd__nor4_4 | `A&B&!C&D` | 10.8 | 0.1561 | 6818.78% |
| sky130_fd_sc_hd__nor4_4 | `A&!B&C&D` | 10.8 | 0.1565 | 6800.49% |
| sky130_fd_sc_hd__nor4_4 | `!A&B&C&D` | 10.8 | 0.1617 | 6578.40% |
| sky130_fd_sc_hd__a2111oi_1 | `A1&A2&!B1&C1&D1` | 2.701 | 0.04195 | 6339.27% |
| sky130_fd_sc_hd__a2111oi_1 | `A1&A2&B1&!C1&D1` | 2.702 | 0.043 | 6183.48% |
| sky130_fd_sc_hd__a2111oi_2 | `A1&A2&B1&C1&D1` | 5.399 | 0.08605 | 6173.92% |

## Second solves

These cells failed a check with the first setting and passed every check with the one that changes the options given.

| Cell | Netlist | Changed options |
| --- | --- | --- |
| sky130_fd_sc_hd__nand3_4 | layout | abstol 1e-18 |
| sky130_fd_sc_hd__o2111ai_4 | layout | abstol 1e-18 |

## Refused cells

| Cell | Stage | Reason |
| --- | --- | --- |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | netlists | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: kit nets not in the layout: a_424_82# (and 18 more) |
| sky130_fd_sc_hd__conb_1 | leakage | on the layout netlist with gmin 1e-18, abstol 1e-16, reltol 1e-6, vntol 1e-5: sky130_fd_sc_hd__conb_1 state 0 () in build/decks/tt_025C_1v80/sky130_fd_sc_hd__conb_1/leakage.sp: no supply draws any current, so the netlist gives this state no leakage path (and 7 more) |
