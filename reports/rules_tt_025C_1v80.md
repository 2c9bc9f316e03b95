# Liberty findings at tt_025C_1v80

Made by `make` (`bin/roleak rules -corner tt_025C_1v80`) from commit b8b99e5.

The rule engine read every one of the 428 cells of the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib` and every written file of the corner (11: `sky130_fd_sc_hd__a2111o_1.lib`, `sky130_fd_sc_hd__clkinvlp_2.lib`, `sky130_fd_sc_hd__ebufn_8.lib`, `sky130_fd_sc_hd__fa_1.lib`, `sky130_fd_sc_hd__inv_1.lib`, `sky130_fd_sc_hd__mux4_2.lib`, `sky130_fd_sc_hd__nand2_1.lib`, `sky130_fd_sc_hd__nor2_1.lib`, `sky130_fd_sc_hd__nor4b_4.lib`, `sky130_fd_sc_hd__xnor3_1.lib`, `sky130_fd_sc_hd__tt_025C_1v80.lib`). The rules that need a measurement ran on the 10 cells that have one (a2111o_1, clkinvlp_2, ebufn_8, fa_1, inv_1, mux4_2, nand2_1, nor2_1, nor4b_4, xnor3_1). The full lists are `build/rules/tt_025C_1v80/shipped.tsv` and `build/rules/tt_025C_1v80/written.tsv`, one finding a line with the cell, the state's when, the rule, the measured and shipped values in the header's unit, the reason and the edit.

| Rule | Shipped | Written |
| --- | ---: | ---: |
| `state-missing` | 0 | 0 |
| `state-duplicated` | 0 | 0 |
| `when-contradicts-function` | 0 | 0 |
| `leakage-range` | 3 | 0 |
| `related-pg-pin-missing` | 6244 | 0 |
| `units` | 0 | 0 |
| `state-against-measurement` | 61 | 0 |
| `three-state-capacitance-missing` | 0 | 0 |
| all | 6308 | 0 |

None of the 6244 shipped leakage_power groups carries a related_pg_pin, so `related-pg-pin-missing` fires on every one of them. The factor of 2 in `state-against-measurement` is the project's setting `measurement_factor` in `config/cells.tcl`, not a limit of the specification. A finding in a written file fails the stage.

## `state-missing`

No finding in the shipped file.

## `state-duplicated`

No finding in the shipped file.

## `when-contradicts-function`

No finding in the shipped file.

## `leakage-range`

The first 3 of 3 in the shipped file:

- sky130_fd_sc_hd__buf_1, leakage-range, shipped 0.001181018 1nW, cell_leakage_power lies outside its states, which range from 0.001181 to 0.001181, edit: `set cell_leakage_power : 0.001181;`
- sky130_fd_sc_hd__clkbuf_1, leakage-range, shipped 0.001181018 1nW, cell_leakage_power lies outside its states, which range from 0.001181 to 0.001181, edit: `set cell_leakage_power : 0.001181;`
- sky130_fd_sc_hd__lpflow_clkbufkapwr_1, leakage-range, shipped 0.001181018 1nW, cell_leakage_power lies outside its states, which range from 0.001181 to 0.001181, edit: `set cell_leakage_power : 0.001181;`

## `related-pg-pin-missing`

The first 3 of 6244 in the shipped file:

- sky130_fd_sc_hd__a2111o_1, `!A1&!A2&!B1&!C1&D1`, related-pg-pin-missing, shipped 0.0017945 1nW, the leakage_power group has no related_pg_pin, edit: `set related_pg_pin : "VPWR";`
- sky130_fd_sc_hd__a2111o_1, `!A1&!A2&!B1&!C1&!D1`, related-pg-pin-missing, shipped 0.0105548 1nW, the leakage_power group has no related_pg_pin, edit: `set related_pg_pin : "VPWR";`
- sky130_fd_sc_hd__a2111o_1, `!A1&!A2&!B1&C1&D1`, related-pg-pin-missing, shipped 0.0004483 1nW, the leakage_power group has no related_pg_pin, edit: `set related_pg_pin : "VPWR";`

## `units`

No finding in the shipped file.

## `state-against-measurement`

The first 3 of 61 in the shipped file:

- sky130_fd_sc_hd__a2111o_1, `!A1&!A2&!B1&!C1&!D1`, state-against-measurement, measured 0.003337993646 1nW, shipped 0.0105548 1nW, the shipped value is 3.16 times the measured one, whose current is 80.8% GIDL and GISL, with 81.1% of the state in sky130_fd_pr__pfet_01v8_hvt devices, and the device of greatest current is X7 (sky130_fd_pr__pfet_01v8_hvt, W 1 um) at VPB, with 80.9% of the state, mostly GIDL and GISL, edit: `set value : 0.003337993646;`
- sky130_fd_sc_hd__a2111o_1, `!A1&!A2&!B1&C1&D1`, state-against-measurement, measured 0.00290594819 1nW, shipped 0.0004483 1nW, the shipped value is a factor of 6.48 below the measured one, whose current is 92.9% GIDL and GISL, with 92.9% of the state in sky130_fd_pr__pfet_01v8_hvt devices, and the device of greatest current is X10 (sky130_fd_pr__pfet_01v8_hvt, W 1 um) at VPB, with 92.9% of the state, mostly GIDL and GISL, edit: `set value : 0.00290594819;`
- sky130_fd_sc_hd__a2111o_1, `!A1&!A2&!B1&C1&!D1`, state-against-measurement, measured 0.0003307731564 1nW, shipped 0.000914 1nW, the shipped value is 2.76 times the measured one, whose current is 63.3% channel current of off devices, with 62% of the state in sky130_fd_pr__nfet_01v8 devices, and the device of greatest current is X1 (sky130_fd_pr__nfet_01v8, W 0.65 um) at VPWR, with 62% of the state, mostly channel current of off devices, edit: `set value : 0.0003307731564;`

## `three-state-capacitance-missing`

No finding in the shipped file.
