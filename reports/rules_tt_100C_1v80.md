# Liberty findings at tt_100C_1v80

Made by `make` (`bin/roleak rules -corner tt_100C_1v80`) from commit b8b99e5.

The rule engine read every one of the 428 cells of the shipped `sky130_fd_sc_hd__tt_100C_1v80.lib` and every written file of the corner (11: `sky130_fd_sc_hd__a2111o_1.lib`, `sky130_fd_sc_hd__clkinvlp_2.lib`, `sky130_fd_sc_hd__ebufn_8.lib`, `sky130_fd_sc_hd__fa_1.lib`, `sky130_fd_sc_hd__inv_1.lib`, `sky130_fd_sc_hd__mux4_2.lib`, `sky130_fd_sc_hd__nand2_1.lib`, `sky130_fd_sc_hd__nor2_1.lib`, `sky130_fd_sc_hd__nor4b_4.lib`, `sky130_fd_sc_hd__xnor3_1.lib`, `sky130_fd_sc_hd__tt_100C_1v80.lib`). The rules that need a measurement ran on the 10 cells that have one (a2111o_1, clkinvlp_2, ebufn_8, fa_1, inv_1, mux4_2, nand2_1, nor2_1, nor4b_4, xnor3_1). The full lists are `build/rules/tt_100C_1v80/shipped.tsv` and `build/rules/tt_100C_1v80/written.tsv`, one finding a line with the cell, the state's when, the rule, the measured and shipped values in the header's unit, the reason and the edit.

| Rule | Shipped | Written |
| --- | ---: | ---: |
| `state-missing` | 0 | 0 |
| `state-duplicated` | 0 | 0 |
| `when-contradicts-function` | 0 | 0 |
| `leakage-range` | 0 | 0 |
| `related-pg-pin-missing` | 6244 | 0 |
| `units` | 0 | 0 |
| `state-against-measurement` | 138 | 0 |
| `three-state-capacitance-missing` | 0 | 0 |
| all | 6382 | 0 |

None of the 6244 shipped leakage_power groups carries a related_pg_pin, so `related-pg-pin-missing` fires on every one of them. The factor of 2 in `state-against-measurement` is the project's setting `measurement_factor` in `config/cells.tcl`, not a limit of the specification. A finding in a written file fails the stage.

## `state-missing`

No finding in the shipped file.

## `state-duplicated`

No finding in the shipped file.

## `when-contradicts-function`

No finding in the shipped file.

## `leakage-range`

No finding in the shipped file.

## `related-pg-pin-missing`

The first 3 of 6244 in the shipped file:

- sky130_fd_sc_hd__a2111o_1, `A1&A2&B1&!C1&!D1`, related-pg-pin-missing, shipped 0.1507075 1nW, the leakage_power group has no related_pg_pin, edit: `set related_pg_pin : "VPWR";`
- sky130_fd_sc_hd__a2111o_1, `A1&A2&B1&C1&D1`, related-pg-pin-missing, shipped 0.0578729 1nW, the leakage_power group has no related_pg_pin, edit: `set related_pg_pin : "VPWR";`
- sky130_fd_sc_hd__a2111o_1, `A1&A2&B1&C1&!D1`, related-pg-pin-missing, shipped 0.0724 1nW, the leakage_power group has no related_pg_pin, edit: `set related_pg_pin : "VPWR";`

## `units`

No finding in the shipped file.

## `state-against-measurement`

The first 3 of 138 in the shipped file:

- sky130_fd_sc_hd__a2111o_1, `A1&A2&B1&!C1&!D1`, state-against-measurement, measured 0.0280532619 1nW, shipped 0.1507075 1nW, the shipped value is 5.37 times the measured one, whose current is 60% channel current of off devices, with 63.9% of the state in sky130_fd_pr__nfet_01v8 devices, and the device of greatest current is X1 (sky130_fd_pr__nfet_01v8, W 0.65 um) at VPWR, with 63.9% of the state, mostly channel current of off devices, edit: `set value : 0.0280532619;`
- sky130_fd_sc_hd__a2111o_1, `A1&A2&B1&C1&D1`, state-against-measurement, measured 0.02579810793 1nW, shipped 0.0578729 1nW, the shipped value is 2.24 times the measured one, whose current is 59.6% channel current of off devices, with 69.5% of the state in sky130_fd_pr__nfet_01v8 devices, and the device of greatest current is X1 (sky130_fd_pr__nfet_01v8, W 0.65 um) at VPWR, with 69.5% of the state, mostly channel current of off devices, edit: `set value : 0.02579810793;`
- sky130_fd_sc_hd__a2111o_1, `A1&A2&B1&C1&!D1`, state-against-measurement, measured 0.02479060607 1nW, shipped 0.0724 1nW, the shipped value is 2.92 times the measured one, whose current is 63.1% channel current of off devices, with 72.3% of the state in sky130_fd_pr__nfet_01v8 devices, and the device of greatest current is X1 (sky130_fd_pr__nfet_01v8, W 0.65 um) at VPWR, with 72.3% of the state, mostly channel current of off devices, edit: `set value : 0.02479060607;`

## `three-state-capacitance-missing`

No finding in the shipped file.
