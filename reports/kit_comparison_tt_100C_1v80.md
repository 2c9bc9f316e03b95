# Kit comparison at tt_100C_1v80

Made by `make reports` (`bin/roleak compare -corner tt_100C_1v80`) from commit b8b99e5 and the leakage sessions named in the table.

Each state's error is (measured - shipped) / shipped, taken against the shipped `leakage_power` whose `when` the state satisfies. The kit median of a cell is the median of its absolute state errors. Every figure is measured on the layout netlist, the kit's subckt with each device's junction geometry from the layout, and the kit netlist's figure is given beside it. A cell whose kit median on the layout netlist is at most 25% is merged into the corner's library.

| Cell | States | Kit median | On the kit netlist | Merged | Leakage session |
| --- | ---: | ---: | ---: | --- | --- |
| sky130_fd_sc_hd__a2111o_1 | 32 | 76.23% | 83.65% | no | `2bec7b5b2818` |
| sky130_fd_sc_hd__mux4_2 | 64 | 95.66% | 96.55% | no | `231564efefe4` |
| sky130_fd_sc_hd__fa_1 | 8 | 97.17% | 97.65% | no | `12e742c855b5` |
| sky130_fd_sc_hd__xnor3_1 | 8 | 95.99% | 96.69% | no | `2e811dba80f2` |
| sky130_fd_sc_hd__nor4b_4 | 16 | 93.16% | 93.55% | no | `0a0dd0ab7aab` |
| sky130_fd_sc_hd__ebufn_8 | 4 | 93.56% | 94.68% | no | `4a28b47b4274` |
| sky130_fd_sc_hd__inv_1 | 2 | 53.09% | 53.24% | no | `0c0f3672f787` |
| sky130_fd_sc_hd__nand2_1 | 4 | 16.57% | 53.56% | yes | `c3b458a9949a` |
| sky130_fd_sc_hd__nor2_1 | 4 | 97.47% | 98.47% | no | `850c468b2e6e` |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 57.33% | 87.60% | no | `db5b9a7ea625` |

## Leakage by mechanism

Each state's current is split by mechanism at its operating point, from the BSIM4 currents that ngspice gives for every device in the same session. A current is attributed once, where it leaves the nets that the supplies hold high: an off device's channel, GIDL or GISL, a junction or impact ionisation. The split is void for a state whose parts do not add up to the current that the supplies deliver within 1%, or whose body currents do not match VPB and VNB, and the state is named in its cell's table. The dominant mechanism and device type carry the largest share of the attributed current.

Gate current is not modelled. Every model card of the corner's run-time model file (98 cards) sets igcmod and igbmod to 0, so no gate share is given.

| Dominant device type | States | Share of states | Median absolute error |
| --- | ---: | ---: | ---: |
| nfet_01v8 | 69 | 47.92% | 90.34% |
| pfet_01v8_hvt | 75 | 52.08% | 96.36% |

| Dominant mechanism | States | Share of states |
| --- | ---: | ---: |
| channel current of off devices | 137 | 95.14% |
| junction current | 7 | 4.86% |

## sky130_fd_sc_hd__a2111o_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A1&!A2&!B1&!C1&!D1` | X=0 | 69.6 | 63.74 | 5.857 | 2181 | -96.81% | 60.34 | -97.23% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&!B1&!C1&D1` | X=1 | 34.35 | 28.11 | 6.239 | 653.4 | -94.74% | 28.14 | -95.69% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&!B1&C1&!D1` | X=1 | 30.65 | 25.88 | 4.769 | 337.5 | -90.92% | 23.49 | -93.04% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&!B1&C1&D1` | X=1 | 26.24 | 19.27 | 6.968 | 90.69 | -71.07% | 19.42 | -78.59% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&B1&!C1&!D1` | X=1 | 31.82 | 25.66 | 6.158 | 294.7 | -89.20% | 23.27 | -92.11% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&B1&!C1&D1` | X=1 | 26.98 | 19.15 | 7.828 | 85.58 | -68.48% | 19.44 | -77.28% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&B1&C1&!D1` | X=1 | 24.95 | 19.16 | 5.79 | 82.07 | -69.60% | 17.06 | -79.21% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&B1&C1&D1` | X=1 | 25.83 | 18.43 | 7.395 | 61.58 | -58.06% | 18.76 | -69.54% | channel current of off devices | nfet_01v8 |
| `!A1&A2&!B1&!C1&!D1` | X=0 | 82.09 | 76.23 | 5.857 | 2207 | -96.28% | 73.84 | -96.65% | channel current of off devices | nfet_01v8 |
| `!A1&A2&!B1&!C1&D1` | X=1 | 34.35 | 28.11 | 6.239 | 653.4 | -94.74% | 28.14 | -95.69% | channel current of off devices | nfet_01v8 |
| `!A1&A2&!B1&C1&!D1` | X=1 | 30.65 | 25.88 | 4.769 | 337.5 | -90.92% | 23.49 | -93.04% | channel current of off devices | nfet_01v8 |
| `!A1&A2&!B1&C1&D1` | X=1 | 26.24 | 19.27 | 6.968 | 90.69 | -71.07% | 19.42 | -78.59% | channel current of off devices | nfet_01v8 |
| `!A1&A2&B1&!C1&!D1` | X=1 | 31.82 | 25.66 | 6.158 | 294.7 | -89.20% | 23.27 | -92.11% | channel current of off devices | nfet_01v8 |
| `!A1&A2&B1&!C1&D1` | X=1 | 26.98 | 19.15 | 7.828 | 85.58 | -68.48% | 19.44 | -77.28% | channel current of off devices | nfet_01v8 |
| `!A1&A2&B1&C1&!D1` | X=1 | 24.95 | 19.16 | 5.79 | 82.07 | -69.60% | 17.06 | -79.21% | channel current of off devices | nfet_01v8 |
| `!A1&A2&B1&C1&D1` | X=1 | 25.83 | 18.43 | 7.395 | 61.58 | -58.06% | 18.76 | -69.54% | channel current of off devices | nfet_01v8 |
| `A1&!A2&!B1&!C1&!D1` | X=0 | 80.32 | 74.46 | 5.857 | 2197 | -96.34% | 70.64 | -96.78% | channel current of off devices | nfet_01v8 |
| `A1&!A2&!B1&!C1&D1` | X=1 | 34.35 | 28.11 | 6.239 | 653.4 | -94.74% | 28.14 | -95.69% | channel current of off devices | nfet_01v8 |
| `A1&!A2&!B1&C1&!D1` | X=1 | 30.65 | 25.88 | 4.769 | 337.5 | -90.92% | 23.49 | -93.04% | channel current of off devices | nfet_01v8 |
| `A1&!A2&!B1&C1&D1` | X=1 | 26.24 | 19.27 | 6.968 | 90.69 | -71.07% | 19.42 | -78.59% | channel current of off devices | nfet_01v8 |
| `A1&!A2&B1&!C1&!D1` | X=1 | 31.82 | 25.66 | 6.158 | 294.7 | -89.20% | 23.27 | -92.11% | channel current of off devices | nfet_01v8 |
| `A1&!A2&B1&!C1&D1` | X=1 | 26.98 | 19.15 | 7.828 | 85.58 | -68.48% | 19.44 | -77.28% | channel current of off devices | nfet_01v8 |
| `A1&!A2&B1&C1&!D1` | X=1 | 24.95 | 19.16 | 5.79 | 82.07 | -69.60% | 17.06 | -79.21% | channel current of off devices | nfet_01v8 |
| `A1&!A2&B1&C1&D1` | X=1 | 25.83 | 18.43 | 7.395 | 61.58 | -58.06% | 18.76 | -69.54% | channel current of off devices | nfet_01v8 |
| `A1&A2&!B1&!C1&!D1` | X=1 | 44.46 | 32.84 | 11.62 | 830.3 | -94.65% | 30.67 | -96.31% | channel current of off devices | pfet_01v8_hvt |
| `A1&A2&!B1&!C1&D1` | X=1 | 29.23 | 19.59 | 9.638 | 188.9 | -84.52% | 20.55 | -89.12% | channel current of off devices | nfet_01v8 |
| `A1&A2&!B1&C1&!D1` | X=1 | 27.01 | 19.47 | 7.546 | 158.1 | -82.91% | 18.03 | -88.60% | channel current of off devices | nfet_01v8 |
| `A1&A2&!B1&C1&D1` | X=1 | 26.07 | 18.34 | 7.728 | 77.32 | -66.29% | 18.98 | -75.45% | channel current of off devices | nfet_01v8 |
| `A1&A2&B1&!C1&!D1` | X=1 | 28.05 | 19.57 | 8.487 | 150.7 | -81.39% | 17.95 | -88.09% | channel current of off devices | nfet_01v8 |
| `A1&A2&B1&!C1&D1` | X=1 | 26.82 | 18.35 | 8.468 | 74.6 | -64.05% | 19.01 | -74.52% | channel current of off devices | nfet_01v8 |
| `A1&A2&B1&C1&!D1` | X=1 | 24.79 | 18.36 | 6.435 | 72.4 | -65.76% | 16.67 | -76.97% | channel current of off devices | nfet_01v8 |
| `A1&A2&B1&C1&D1` | X=1 | 25.8 | 18.11 | 7.688 | 57.87 | -55.42% | 18.61 | -67.84% | channel current of off devices | nfet_01v8 |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A1&!A2&!B1&!C1&!D1` | 84.09% | 3.88% | 11.98% | 0.05% | X8, nfet_01v8, W 0.65 um, 24.27% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 1 um, 8.41% of the state, mostly junction current |
| `!A1&!A2&!B1&!C1&D1` | 73.91% | 7.85% | 18.20% | 0.03% | X1, nfet_01v8, W 0.65 um, 52.19% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 18.16% of the state, mostly junction current |
| `!A1&!A2&!B1&C1&!D1` | 75.56% | 0.72% | 23.69% | 0.03% | X1, nfet_01v8, W 0.65 um, 58.50% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 13.20% of the state, mostly junction current |
| `!A1&!A2&!B1&C1&D1` | 63.07% | 10.28% | 26.61% | 0.04% | X1, nfet_01v8, W 0.65 um, 68.33% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 25.17% of the state, mostly junction current |
| `!A1&!A2&B1&!C1&!D1` | 72.09% | 0.50% | 27.38% | 0.03% | X1, nfet_01v8, W 0.65 um, 56.35% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 12.71% of the state, mostly junction current |
| `!A1&!A2&B1&!C1&D1` | 60.89% | 10.00% | 29.07% | 0.04% | X1, nfet_01v8, W 0.65 um, 66.46% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 24.34% of the state, mostly junction current |
| `!A1&!A2&B1&C1&!D1` | 65.88% | 1.17% | 32.90% | 0.04% | X1, nfet_01v8, W 0.65 um, 71.85% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 16.21% of the state, mostly junction current |
| `!A1&!A2&B1&C1&D1` | 60.83% | 10.45% | 28.69% | 0.04% | X1, nfet_01v8, W 0.65 um, 69.42% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 25.66% of the state, mostly junction current |
| `!A1&A2&!B1&!C1&!D1` | 86.50% | 3.29% | 10.16% | 0.05% | X8, nfet_01v8, W 0.65 um, 20.58% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 1 um, 7.13% of the state, mostly junction current |
| `!A1&A2&!B1&!C1&D1` | 73.91% | 7.85% | 18.20% | 0.03% | X1, nfet_01v8, W 0.65 um, 52.19% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 18.16% of the state, mostly junction current |
| `!A1&A2&!B1&C1&!D1` | 75.56% | 0.72% | 23.69% | 0.03% | X1, nfet_01v8, W 0.65 um, 58.50% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 13.20% of the state, mostly junction current |
| `!A1&A2&!B1&C1&D1` | 63.07% | 10.28% | 26.61% | 0.04% | X1, nfet_01v8, W 0.65 um, 68.33% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 25.17% of the state, mostly junction current |
| `!A1&A2&B1&!C1&!D1` | 72.09% | 0.50% | 27.38% | 0.03% | X1, nfet_01v8, W 0.65 um, 56.35% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 12.71% of the state, mostly junction current |
| `!A1&A2&B1&!C1&D1` | 60.89% | 10.00% | 29.07% | 0.04% | X1, nfet_01v8, W 0.65 um, 66.46% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 24.34% of the state, mostly junction current |
| `!A1&A2&B1&C1&!D1` | 65.88% | 1.17% | 32.90% | 0.04% | X1, nfet_01v8, W 0.65 um, 71.85% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 16.21% of the state, mostly junction current |
| `!A1&A2&B1&C1&D1` | 60.83% | 10.45% | 28.69% | 0.04% | X1, nfet_01v8, W 0.65 um, 69.42% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 25.66% of the state, mostly junction current |
| `A1&!A2&!B1&!C1&!D1` | 84.34% | 3.36% | 12.26% | 0.04% | X8, nfet_01v8, W 0.65 um, 21.04% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 1 um, 7.29% of the state, mostly junction current |
| `A1&!A2&!B1&!C1&D1` | 73.91% | 7.85% | 18.20% | 0.03% | X1, nfet_01v8, W 0.65 um, 52.19% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 18.16% of the state, mostly junction current |
| `A1&!A2&!B1&C1&!D1` | 75.56% | 0.72% | 23.69% | 0.03% | X1, nfet_01v8, W 0.65 um, 58.50% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 13.20% of the state, mostly junction current |
| `A1&!A2&!B1&C1&D1` | 63.07% | 10.28% | 26.61% | 0.04% | X1, nfet_01v8, W 0.65 um, 68.33% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 25.17% of the state, mostly junction current |
| `A1&!A2&B1&!C1&!D1` | 72.09% | 0.50% | 27.38% | 0.03% | X1, nfet_01v8, W 0.65 um, 56.35% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 12.71% of the state, mostly junction current |
| `A1&!A2&B1&!C1&D1` | 60.89% | 10.00% | 29.07% | 0.04% | X1, nfet_01v8, W 0.65 um, 66.46% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 24.34% of the state, mostly junction current |
| `A1&!A2&B1&C1&!D1` | 65.88% | 1.17% | 32.90% | 0.04% | X1, nfet_01v8, W 0.65 um, 71.85% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 16.21% of the state, mostly junction current |
| `A1&!A2&B1&C1&D1` | 60.83% | 10.45% | 28.69% | 0.04% | X1, nfet_01v8, W 0.65 um, 69.42% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 25.66% of the state, mostly junction current |
| `A1&A2&!B1&!C1&!D1` | 67.74% | 0.46% | 31.77% | 0.02% | X1, nfet_01v8, W 0.65 um, 40.32% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 9.10% of the state, mostly junction current |
| `A1&A2&!B1&!C1&D1` | 57.71% | 9.23% | 33.02% | 0.04% | X1, nfet_01v8, W 0.65 um, 61.34% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 22.09% of the state, mostly junction current |
| `A1&A2&!B1&C1&!D1` | 61.99% | 0.95% | 37.03% | 0.04% | X1, nfet_01v8, W 0.65 um, 66.37% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 14.97% of the state, mostly junction current |
| `A1&A2&!B1&C1&D1` | 59.91% | 10.35% | 29.70% | 0.04% | X1, nfet_01v8, W 0.65 um, 68.78% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 25.37% of the state, mostly junction current |
| `A1&A2&B1&!C1&!D1` | 60.04% | 0.66% | 39.26% | 0.04% | X1, nfet_01v8, W 0.65 um, 63.91% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 14.42% of the state, mostly junction current |
| `A1&A2&B1&!C1&D1` | 58.27% | 10.06% | 31.63% | 0.04% | X1, nfet_01v8, W 0.65 um, 66.86% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 24.51% of the state, mostly junction current |
| `A1&A2&B1&C1&!D1` | 63.06% | 1.20% | 35.70% | 0.04% | X1, nfet_01v8, W 0.65 um, 72.32% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 16.32% of the state, mostly junction current |
| `A1&A2&B1&C1&D1` | 59.65% | 10.46% | 29.85% | 0.04% | X1, nfet_01v8, W 0.65 um, 69.50% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 25.69% of the state, mostly junction current |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A1 | 1.866 | 1.501 | 2.089 | 1.861 | 2.479 | -24.74% | -24.92% | -26.81% | -22.52% |
| A2 | 1.887 | 1.873 | 2.05 | 1.883 | 2.358 | -19.97% | -20.15% | -22.81% | -16.90% |
| B1 | 1.862 | 1.287 | 2.093 | 1.846 | 2.465 | -24.47% | -25.13% | -28.64% | -19.79% |
| C1 | 1.69 | 1.28 | 2.097 | 1.667 | 2.425 | -30.32% | -31.25% | -34.08% | -26.00% |
| D1 | 1.443 | 1.286 | 2.122 | 1.441 | 2.392 | -39.67% | -39.77% | -44.55% | -33.85% |

## sky130_fd_sc_hd__mux4_2

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A0&!A1&!A2&!A3&!S0&!S1` | X=0 | 64.6 | 58.12 | 6.485 | 1533 | -95.79% | 47.08 | -96.93% | channel current of off devices | nfet_01v8 |
| `!A0&!A1&!A2&!A3&!S0&S1` | X=0 | 71.96 | 60.59 | 11.37 | 2195 | -96.72% | 53.87 | -97.55% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&!A2&!A3&S0&!S1` | X=0 | 72.14 | 60.77 | 11.37 | 2165 | -96.67% | 53.87 | -97.51% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&!A2&!A3&S0&S1` | X=0 | 79.5 | 63.24 | 16.26 | 2827 | -97.19% | 60.66 | -97.85% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&!A2&A3&!S0&!S1` | X=0 | 70.29 | 63.81 | 6.485 | 1557 | -95.49% | 53.76 | -96.55% | channel current of off devices | nfet_01v8 |
| `!A0&!A1&!A2&A3&!S0&S1` | X=0 | 77.65 | 66.28 | 11.37 | 2219 | -96.50% | 60.55 | -97.27% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&!A2&A3&S0&!S1` | X=0 | 98.33 | 73.71 | 24.62 | 2967 | -96.69% | 79.67 | -97.31% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&!A2&A3&S0&S1` | X=1 | 110.7 | 86.56 | 24.11 | 2223 | -95.02% | 91.13 | -95.90% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&A2&!A3&!S0&!S1` | X=0 | 89.38 | 71.09 | 18.28 | 2309 | -96.13% | 72.88 | -96.84% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&A2&!A3&!S0&S1` | X=1 | 101.7 | 83.94 | 17.77 | 1565 | -93.50% | 84.34 | -94.61% | channel current of off devices | nfet_01v8 |
| `!A0&!A1&A2&!A3&S0&!S1` | X=0 | 77.85 | 66.47 | 11.37 | 2189 | -96.44% | 60.55 | -97.23% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&A2&!A3&S0&S1` | X=0 | 85.2 | 68.94 | 16.26 | 2851 | -97.01% | 67.34 | -97.64% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&A2&A3&!S0&!S1` | X=0 | 88.32 | 69.03 | 19.28 | 2109 | -95.81% | 71.27 | -96.62% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&A2&A3&!S0&S1` | X=1 | 100.6 | 81.88 | 18.77 | 1365 | -92.62% | 82.73 | -93.94% | channel current of off devices | nfet_01v8 |
| `!A0&!A1&A2&A3&S0&!S1` | X=0 | 97.08 | 71.8 | 25.27 | 2769 | -96.49% | 78.06 | -97.18% | channel current of off devices | pfet_01v8_hvt |
| `!A0&!A1&A2&A3&S0&S1` | X=1 | 109.4 | 84.65 | 24.76 | 2025 | -94.60% | 89.52 | -95.58% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&!A2&!A3&!S0&!S1` | X=0 | 70.16 | 63.68 | 6.485 | 1556 | -95.49% | 53.76 | -96.55% | channel current of off devices | nfet_01v8 |
| `!A0&A1&!A2&!A3&!S0&S1` | X=0 | 77.52 | 66.14 | 11.37 | 2218 | -96.51% | 60.55 | -97.27% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&!A2&!A3&S0&!S1` | X=1 | 102.4 | 83.83 | 18.56 | 1756 | -94.17% | 84.34 | -95.20% | channel current of off devices | nfet_01v8 |
| `!A0&A1&!A2&!A3&S0&S1` | X=0 | 104.8 | 75.92 | 28.85 | 3824 | -97.26% | 86.46 | -97.74% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&!A2&A3&!S0&!S1` | X=0 | 75.85 | 69.37 | 6.485 | 1581 | -95.20% | 60.44 | -96.18% | channel current of off devices | nfet_01v8 |
| `!A0&A1&!A2&A3&!S0&S1` | X=0 | 83.21 | 71.84 | 11.37 | 2243 | -96.29% | 67.23 | -97.00% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&!A2&A3&S0&!S1` | X=1 | 101.7 | 69.91 | 31.81 | 2219 | -95.42% | 83.28 | -96.25% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&!A2&A3&S0&S1` | X=1 | 109.1 | 72.38 | 36.7 | 2881 | -96.21% | 90.07 | -96.87% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&A2&!A3&!S0&!S1` | X=0 | 94.94 | 76.65 | 18.28 | 2333 | -95.93% | 79.56 | -96.59% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&A2&!A3&!S0&S1` | X=1 | 107.3 | 89.5 | 17.77 | 1589 | -93.25% | 91.02 | -94.27% | channel current of off devices | nfet_01v8 |
| `!A0&A1&A2&!A3&S0&!S1` | X=1 | 108.1 | 89.53 | 18.56 | 1780 | -93.93% | 91.02 | -94.89% | channel current of off devices | nfet_01v8 |
| `!A0&A1&A2&!A3&S0&S1` | X=0 | 110.5 | 81.62 | 28.85 | 3848 | -97.13% | 93.14 | -97.58% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&A2&A3&!S0&!S1` | X=0 | 93.87 | 74.59 | 19.28 | 2132 | -95.60% | 77.96 | -96.34% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&A2&A3&!S0&S1` | X=1 | 106.2 | 87.44 | 18.77 | 1388 | -92.35% | 89.41 | -93.56% | channel current of off devices | nfet_01v8 |
| `!A0&A1&A2&A3&S0&!S1` | X=1 | 100.5 | 68.01 | 32.46 | 2021 | -95.03% | 81.68 | -95.96% | channel current of off devices | pfet_01v8_hvt |
| `!A0&A1&A2&A3&S0&S1` | X=1 | 107.8 | 70.47 | 37.35 | 2683 | -95.98% | 88.47 | -96.70% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&!A2&!A3&!S0&!S1` | X=1 | 94.31 | 81.31 | 13 | 816.6 | -88.45% | 77.55 | -90.50% | channel current of off devices | nfet_01v8 |
| `A0&!A1&!A2&!A3&!S0&S1` | X=0 | 96.7 | 73.41 | 23.29 | 2885 | -96.65% | 79.67 | -97.24% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&!A2&!A3&S0&!S1` | X=0 | 77.85 | 66.47 | 11.37 | 2190 | -96.44% | 60.55 | -97.23% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&!A2&!A3&S0&S1` | X=0 | 85.2 | 68.94 | 16.26 | 2852 | -97.01% | 67.34 | -97.64% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&!A2&A3&!S0&!S1` | X=1 | 100 | 87 | 13 | 841.2 | -88.11% | 84.23 | -89.99% | channel current of off devices | nfet_01v8 |
| `A0&!A1&!A2&A3&!S0&S1` | X=0 | 102.4 | 79.1 | 23.29 | 2909 | -96.48% | 86.35 | -97.03% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&!A2&A3&S0&!S1` | X=0 | 104 | 79.42 | 24.62 | 2992 | -96.52% | 86.35 | -97.11% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&!A2&A3&S0&S1` | X=1 | 116.4 | 92.26 | 24.11 | 2248 | -94.82% | 97.81 | -95.65% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&A2&!A3&!S0&!S1` | X=1 | 92.23 | 67.44 | 24.8 | 1255 | -92.65% | 76.49 | -93.90% | channel current of off devices | nfet_01v8 |
| `A0&!A1&A2&!A3&!S0&S1` | X=1 | 99.59 | 69.91 | 29.68 | 1917 | -94.80% | 83.28 | -95.65% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&A2&!A3&S0&!S1` | X=0 | 83.55 | 72.18 | 11.37 | 2214 | -96.23% | 67.23 | -96.96% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&A2&!A3&S0&S1` | X=0 | 90.91 | 74.65 | 16.26 | 2876 | -96.84% | 74.03 | -97.43% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&A2&A3&!S0&!S1` | X=1 | 91.17 | 65.37 | 25.8 | 1054 | -91.35% | 74.89 | -92.90% | channel current of off devices | nfet_01v8 |
| `A0&!A1&A2&A3&!S0&S1` | X=1 | 98.53 | 67.84 | 30.68 | 1716 | -94.26% | 81.68 | -95.24% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&A2&A3&S0&!S1` | X=0 | 102.8 | 77.51 | 25.27 | 2794 | -96.32% | 84.75 | -96.97% | channel current of off devices | pfet_01v8_hvt |
| `A0&!A1&A2&A3&S0&S1` | X=1 | 115.1 | 90.35 | 24.76 | 2050 | -94.38% | 96.2 | -95.31% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&!A2&!A3&!S0&!S1` | X=1 | 93.17 | 79.31 | 13.86 | 660.1 | -85.88% | 75.94 | -88.50% | channel current of off devices | nfet_01v8 |
| `A0&A1&!A2&!A3&!S0&S1` | X=0 | 95.55 | 71.41 | 24.15 | 2728 | -96.50% | 78.06 | -97.14% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&!A2&!A3&S0&!S1` | X=1 | 101.1 | 81.9 | 19.25 | 1563 | -93.53% | 82.73 | -94.71% | channel current of off devices | nfet_01v8 |
| `A0&A1&!A2&!A3&S0&S1` | X=0 | 103.5 | 74 | 29.54 | 3631 | -97.15% | 84.85 | -97.66% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&!A2&A3&!S0&!S1` | X=1 | 98.86 | 85.01 | 13.86 | 684.7 | -85.56% | 82.62 | -87.93% | channel current of off devices | nfet_01v8 |
| `A0&A1&!A2&A3&!S0&S1` | X=0 | 101.2 | 77.1 | 24.15 | 2753 | -96.32% | 84.75 | -96.92% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&!A2&A3&S0&!S1` | X=1 | 100.5 | 67.99 | 32.5 | 2027 | -95.04% | 81.68 | -95.97% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&!A2&A3&S0&S1` | X=1 | 107.8 | 70.46 | 37.38 | 2689 | -95.99% | 88.47 | -96.71% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&A2&!A3&!S0&!S1` | X=1 | 91.09 | 65.44 | 25.65 | 1098 | -91.71% | 74.89 | -93.18% | channel current of off devices | nfet_01v8 |
| `A0&A1&A2&!A3&!S0&S1` | X=1 | 98.45 | 67.91 | 30.54 | 1760 | -94.41% | 81.68 | -95.36% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&A2&!A3&S0&!S1` | X=1 | 106.9 | 87.61 | 19.25 | 1588 | -93.27% | 89.41 | -94.37% | channel current of off devices | nfet_01v8 |
| `A0&A1&A2&!A3&S0&S1` | X=0 | 109.2 | 79.7 | 29.54 | 3656 | -97.01% | 91.54 | -97.50% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&A2&A3&!S0&!S1` | X=1 | 90.03 | 63.37 | 26.66 | 897.4 | -89.97% | 73.28 | -91.83% | channel current of off devices | nfet_01v8 |
| `A0&A1&A2&A3&!S0&S1` | X=1 | 97.39 | 65.84 | 31.54 | 1559 | -93.76% | 80.07 | -94.87% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&A2&A3&S0&!S1` | X=1 | 99.23 | 66.08 | 33.15 | 1829 | -94.57% | 80.07 | -95.62% | channel current of off devices | pfet_01v8_hvt |
| `A0&A1&A2&A3&S0&S1` | X=1 | 106.6 | 68.55 | 38.03 | 2491 | -95.72% | 86.86 | -96.51% | channel current of off devices | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A0&!A1&!A2&!A3&!S0&!S1` | 67.22% | 8.35% | 24.41% | 0.02% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 31.53% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 10.04% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&!A3&!S0&S1` | 66.22% | 11.07% | 22.70% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 28.31% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 9.01% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&!A3&S0&!S1` | 65.82% | 11.04% | 23.13% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 28.24% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 8.99% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&!A3&S0&S1` | 65.04% | 13.26% | 21.70% | 0.00% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 25.62% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 8.16% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&A3&!S0&!S1` | 69.87% | 7.68% | 22.44% | 0.02% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 28.98% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 9.23% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&A3&!S0&S1` | 68.69% | 10.26% | 21.04% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 26.23% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 8.35% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&A3&S0&!S1` | 66.52% | 15.07% | 18.40% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 20.72% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.60% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&A3&S0&S1` | 72.00% | 10.84% | 17.14% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 28.94% of the state, mostly channel current of off devices | X12, pfet_01v8_hvt, W 0.64 um, 4.42% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&!A3&!S0&!S1` | 68.66% | 13.71% | 17.61% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 22.79% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 7.26% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&!A3&!S0&S1` | 74.36% | 9.27% | 16.34% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 31.49% of the state, mostly channel current of off devices | X12, pfet_01v8_hvt, W 0.64 um, 4.81% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&!A3&S0&!S1` | 68.32% | 10.23% | 21.43% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 26.17% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 8.33% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&!A3&S0&S1` | 67.38% | 12.37% | 20.25% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 23.91% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 7.61% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&A3&!S0&!S1` | 67.15% | 13.88% | 18.96% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 23.07% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 7.34% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&A3&!S0&S1` | 73.10% | 9.37% | 17.50% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 31.82% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 0.42 um, 5.12% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&A3&S0&!S1` | 65.41% | 15.27% | 19.31% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 20.98% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.68% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&A3&S0&S1` | 71.08% | 10.96% | 17.93% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 29.27% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 0.42 um, 4.57% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&!A3&!S0&!S1` | 69.81% | 7.69% | 22.48% | 0.02% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 29.03% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 9.24% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&!A3&!S0&S1` | 68.63% | 10.28% | 21.07% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 26.28% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 8.37% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&!A3&S0&!S1` | 73.71% | 9.21% | 17.06% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 31.28% of the state, mostly channel current of off devices | X14, pfet_01v8_hvt, W 0.64 um, 4.77% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&!A3&S0&S1` | 66.48% | 16.60% | 16.92% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 19.44% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.19% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&A3&!S0&!S1` | 72.07% | 7.11% | 20.79% | 0.02% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 26.85% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 8.55% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&A3&!S0&S1` | 70.77% | 9.58% | 19.63% | 0.02% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 24.48% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 7.79% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&A3&S0&!S1` | 65.42% | 16.01% | 18.55% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 31.48% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 7.84% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&A3&S0&S1` | 64.88% | 17.28% | 17.82% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 29.36% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 7.31% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&!A3&!S0&!S1` | 70.49% | 12.91% | 16.58% | 0.02% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 21.46% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.83% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&!A3&!S0&S1` | 75.69% | 8.79% | 15.49% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 29.85% of the state, mostly channel current of off devices | X12, pfet_01v8_hvt, W 0.64 um, 4.56% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&!A3&S0&!S1` | 75.09% | 8.72% | 16.16% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 29.62% of the state, mostly channel current of off devices | X14, pfet_01v8_hvt, W 0.64 um, 4.52% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&!A3&S0&S1` | 68.20% | 15.75% | 16.04% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 18.44% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 5.87% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&A3&!S0&!S1` | 69.09% | 13.06% | 17.84% | 0.02% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 21.70% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.91% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&A3&!S0&S1` | 74.50% | 8.88% | 16.59% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 30.15% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 0.42 um, 4.86% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&A3&S0&!S1` | 64.34% | 16.21% | 19.43% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 31.87% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 7.94% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&A3&S0&S1` | 63.87% | 17.48% | 18.63% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 29.70% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 7.39% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&!A3&!S0&!S1` | 75.57% | 7.27% | 17.12% | 0.04% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 33.95% of the state, mostly channel current of off devices | X20, pfet_01v8_hvt, W 0.42 um, 4.86% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&!A3&!S0&S1` | 67.69% | 15.33% | 16.97% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 21.07% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.71% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&!A3&S0&!S1` | 68.32% | 10.23% | 21.43% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 26.17% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 8.33% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&!A3&S0&S1` | 67.38% | 12.37% | 20.25% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 23.91% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 7.61% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&A3&!S0&!S1` | 76.96% | 6.86% | 16.15% | 0.04% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 32.02% of the state, mostly channel current of off devices | X20, pfet_01v8_hvt, W 0.42 um, 4.59% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&A3&!S0&S1` | 69.48% | 14.48% | 16.02% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 19.90% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.33% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&A3&S0&!S1` | 68.35% | 14.25% | 17.39% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 19.58% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.23% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&A3&S0&S1` | 73.37% | 10.31% | 16.30% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 27.52% of the state, mostly channel current of off devices | X12, pfet_01v8_hvt, W 0.64 um, 4.20% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&!A3&!S0&!S1` | 67.62% | 14.88% | 17.48% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 34.72% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 8.64% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&!A3&!S0&S1` | 66.86% | 16.36% | 16.75% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 32.15% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 8.01% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&!A3&S0&!S1` | 70.48% | 9.54% | 19.97% | 0.02% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 24.38% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 7.76% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&!A3&S0&S1` | 69.42% | 11.59% | 18.98% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 22.41% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 7.13% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&A3&!S0&!S1` | 66.14% | 15.05% | 18.78% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 35.12% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 8.75% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&A3&!S0&S1` | 65.49% | 16.53% | 17.95% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 32.50% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 8.09% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&A3&S0&!S1` | 67.33% | 14.42% | 18.24% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 19.82% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.31% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&A3&S0&S1` | 72.51% | 10.42% | 17.04% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 27.82% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 0.42 um, 4.34% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&!A3&!S0&!S1` | 74.35% | 7.36% | 18.25% | 0.04% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 34.37% of the state, mostly channel current of off devices | X20, pfet_01v8_hvt, W 0.42 um, 5.46% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&!A3&!S0&S1` | 66.40% | 15.52% | 18.07% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 21.32% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.79% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&!A3&S0&!S1` | 72.71% | 9.32% | 17.94% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 31.66% of the state, mostly channel current of off devices | X13, pfet_01v8_hvt, W 0.42 um, 4.95% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&!A3&S0&S1` | 65.41% | 16.80% | 17.78% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 19.67% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.26% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&A3&!S0&!S1` | 75.82% | 6.94% | 17.20% | 0.04% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 32.39% of the state, mostly channel current of off devices | X20, pfet_01v8_hvt, W 0.42 um, 5.15% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&A3&!S0&S1` | 68.29% | 14.64% | 17.05% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 20.12% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 6.41% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&A3&S0&!S1` | 64.31% | 16.20% | 19.46% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 31.87% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 7.93% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&A3&S0&S1` | 63.84% | 17.48% | 18.66% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 29.69% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 7.39% of the state, mostly GIDL and GISL |
| `A0&A1&A2&!A3&!S0&!S1` | 66.27% | 15.06% | 18.64% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 35.15% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 8.75% of the state, mostly GIDL and GISL |
| `A0&A1&A2&!A3&!S0&S1` | 65.61% | 16.55% | 17.82% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 32.53% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 8.10% of the state, mostly GIDL and GISL |
| `A0&A1&A2&!A3&S0&!S1` | 74.16% | 8.82% | 16.98% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 29.97% of the state, mostly channel current of off devices | X13, pfet_01v8_hvt, W 0.42 um, 4.69% of the state, mostly GIDL and GISL |
| `A0&A1&A2&!A3&S0&S1` | 67.22% | 15.92% | 16.85% | 0.01% | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 18.65% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 5.94% of the state, mostly GIDL and GISL |
| `A0&A1&A2&A3&!S0&!S1` | 64.76% | 15.24% | 19.97% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 35.57% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 8.86% of the state, mostly GIDL and GISL |
| `A0&A1&A2&A3&!S0&S1` | 64.20% | 16.73% | 19.04% | 0.03% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 32.88% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 8.19% of the state, mostly GIDL and GISL |
| `A0&A1&A2&A3&S0&!S1` | 63.20% | 16.41% | 20.36% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 32.27% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 8.03% of the state, mostly GIDL and GISL |
| `A0&A1&A2&A3&S0&S1` | 62.80% | 17.69% | 19.49% | 0.02% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 30.04% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 7.48% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A0 | 1.265 | 1.199 | 1.33 | 1.264 | 1.847 | -31.53% | -31.59% | -34.10% | -28.71% |
| A1 | 1.265 | 1.2 | 1.33 | 1.263 | 1.832 | -30.94% | -31.03% | -33.50% | -28.19% |
| A2 | 1.265 | 1.199 | 1.33 | 1.264 | 1.781 | -29.00% | -29.05% | -31.26% | -26.51% |
| A3 | 1.265 | 1.201 | 1.33 | 1.263 | 1.796 | -29.54% | -29.65% | -31.91% | -26.97% |
| S0 | 2.722 | 2.021 | 3.429 | 2.715 | 5.522 | -50.70% | -50.84% | -53.51% | -47.59% |
| S1 | 2.217 | 1.803 | 2.631 | 2.217 | 3.224 | -31.22% | -31.23% | -33.09% | -29.25% |

## sky130_fd_sc_hd__fa_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!CIN` | COUT=0 SUM=0 | 54.44 | 42.97 | 11.47 | 3116 | -98.25% | 40.42 | -98.70% | channel current of off devices | pfet_01v8_hvt |
| `!A&!B&CIN` | COUT=0 SUM=1 | 62.51 | 47.36 | 15.15 | 2074 | -96.99% | 51.06 | -97.54% | channel current of off devices | nfet_01v8 |
| `!A&B&!CIN` | COUT=0 SUM=1 | 57.62 | 45.35 | 12.28 | 2039 | -97.17% | 47.73 | -97.66% | channel current of off devices | nfet_01v8 |
| `!A&B&CIN` | COUT=1 SUM=0 | 61.95 | 47.04 | 14.91 | 2113 | -97.07% | 51.72 | -97.55% | channel current of off devices | nfet_01v8 |
| `A&!B&!CIN` | COUT=0 SUM=1 | 58.67 | 45.17 | 13.5 | 2064 | -97.16% | 48.84 | -97.63% | channel current of off devices | nfet_01v8 |
| `A&!B&CIN` | COUT=1 SUM=0 | 57.6 | 45.21 | 12.39 | 2084 | -97.24% | 47.73 | -97.71% | channel current of off devices | nfet_01v8 |
| `A&B&!CIN` | COUT=1 SUM=0 | 60.46 | 45.52 | 14.94 | 2283 | -97.35% | 49.39 | -97.84% | channel current of off devices | pfet_01v8_hvt |
| `A&B&CIN` | COUT=1 SUM=1 | 63.39 | 43.53 | 19.86 | 1071 | -94.08% | 52.9 | -95.06% | channel current of off devices | nfet_01v8 |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!CIN` | 68.99% | 9.91% | 21.09% | 0.01% | X14, pfet_01v8_hvt, W 1 um, 18.71% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 1 um, 10.53% of the state, mostly junction current |
| `!A&!B&CIN` | 65.33% | 17.27% | 17.39% | 0.02% | X20, nfet_01v8, W 0.65 um, 28.02% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 1 um, 9.18% of the state, mostly junction current |
| `!A&B&!CIN` | 70.09% | 12.28% | 17.60% | 0.03% | X20, nfet_01v8, W 0.65 um, 30.40% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 1 um, 9.95% of the state, mostly junction current |
| `!A&B&CIN` | 65.68% | 17.42% | 16.88% | 0.02% | X24, nfet_01v8, W 0.65 um, 28.27% of the state, mostly channel current of off devices | X14, pfet_01v8_hvt, W 1 um, 9.26% of the state, mostly junction current |
| `A&!B&!CIN` | 70.90% | 11.91% | 17.17% | 0.03% | X20, nfet_01v8, W 0.65 um, 29.85% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 1 um, 9.78% of the state, mostly junction current |
| `A&!B&CIN` | 70.12% | 12.27% | 17.58% | 0.03% | X24, nfet_01v8, W 0.65 um, 30.41% of the state, mostly channel current of off devices | X14, pfet_01v8_hvt, W 1 um, 9.96% of the state, mostly junction current |
| `A&B&!CIN` | 68.91% | 12.01% | 19.05% | 0.03% | X24, nfet_01v8, W 0.65 um, 28.97% of the state, mostly channel current of off devices | X14, pfet_01v8_hvt, W 1 um, 9.49% of the state, mostly junction current |
| `A&B&CIN` | 61.38% | 20.29% | 18.29% | 0.03% | X20, nfet_01v8, W 0.65 um, 27.63% of the state, mostly channel current of off devices | X8, pfet_01v8_hvt, W 0.42 um, 7.82% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 4 | 3.993 | 4.004 | 3.996 | 6.851 | -41.62% | -41.68% | -42.61% | -40.56% |
| B | 3.721 | 3.586 | 3.806 | 3.696 | 6.117 | -39.16% | -39.58% | -40.40% | -37.85% |
| CIN | 2.659 | 2.447 | 2.903 | 2.656 | 4.574 | -41.87% | -41.94% | -42.81% | -40.89% |

## sky130_fd_sc_hd__xnor3_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!C` | X=1 | 176.3 | 152.3 | 23.98 | 2200 | -91.99% | 146.8 | -93.33% | channel current of off devices | nfet_01v8 |
| `!A&!B&C` | X=0 | 181.3 | 148.4 | 32.86 | 4297 | -95.78% | 151.3 | -96.48% | channel current of off devices | pfet_01v8_hvt |
| `!A&B&!C` | X=0 | 164.7 | 129.9 | 34.83 | 5972 | -97.24% | 131.2 | -97.80% | channel current of off devices | pfet_01v8_hvt |
| `!A&B&C` | X=1 | 173.2 | 137.3 | 35.89 | 5400 | -96.79% | 140.3 | -97.40% | channel current of off devices | pfet_01v8_hvt |
| `A&!B&!C` | X=0 | 177.6 | 150.1 | 27.52 | 3214 | -94.47% | 144.5 | -95.51% | channel current of off devices | nfet_01v8 |
| `A&!B&C` | X=1 | 186.1 | 157.5 | 28.58 | 2642 | -92.96% | 153.6 | -94.19% | channel current of off devices | nfet_01v8 |
| `A&B&!C` | X=1 | 164.2 | 136.1 | 28.14 | 4312 | -96.19% | 133.5 | -96.90% | channel current of off devices | nfet_01v8 |
| `A&B&C` | X=0 | 169.2 | 132.2 | 37.02 | 6409 | -97.36% | 138 | -97.85% | channel current of off devices | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!C` | 77.08% | 5.98% | 16.90% | 0.04% | X16, nfet_01v8, W 0.65 um, 9.94% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 3.31% of the state, mostly junction current |
| `!A&!B&C` | 74.52% | 8.72% | 16.73% | 0.03% | X7, nfet_01v8, W 0.65 um, 9.65% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 3.22% of the state, mostly junction current |
| `!A&B&!C` | 69.76% | 9.68% | 20.54% | 0.02% | X11, nfet_01v8, W 0.64 um, 9.62% of the state, mostly channel current of off devices | X18, pfet_01v8_hvt, W 0.84 um, 3.56% of the state, mostly junction current |
| `!A&B&C` | 71.69% | 9.13% | 19.15% | 0.03% | X20, nfet_01v8, W 0.64 um, 10.18% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 3.37% of the state, mostly junction current |
| `A&!B&!C` | 73.67% | 7.46% | 18.85% | 0.03% | X7, nfet_01v8, W 0.65 um, 9.85% of the state, mostly channel current of off devices | X18, pfet_01v8_hvt, W 0.84 um, 3.30% of the state, mostly junction current |
| `A&!B&C` | 75.29% | 7.05% | 17.63% | 0.03% | X20, nfet_01v8, W 0.64 um, 9.48% of the state, mostly channel current of off devices | X8, pfet_01v8_hvt, W 0.64 um, 2.67% of the state, mostly GIDL and GISL |
| `A&B&!C` | 73.05% | 8.07% | 18.85% | 0.03% | X16, nfet_01v8, W 0.65 um, 10.67% of the state, mostly channel current of off devices | X14, pfet_01v8_hvt, W 0.84 um, 3.65% of the state, mostly junction current |
| `A&B&C` | 70.43% | 10.94% | 18.61% | 0.02% | X6, nfet_01v8, W 0.64 um, 10.20% of the state, mostly channel current of off devices | X14, pfet_01v8_hvt, W 0.84 um, 3.55% of the state, mostly junction current |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 2.107 | 2.107 | 2.107 | 2.107 | 2.509 | -16.03% | -16.03% | -20.11% | -11.55% |
| B | 4.566 | 4.494 | 4.638 | 4.566 | 5.33 | -14.34% | -14.34% | -16.27% | -12.30% |
| C | 2.669 | 2.037 | 3.302 | 2.67 | 3.534 | -24.46% | -24.46% | -26.54% | -22.24% |

## sky130_fd_sc_hd__nor4b_4

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!C&!D_N` | Y=0 | 71.23 | 58.26 | 12.97 | 1957 | -96.36% | 66.84 | -96.59% | channel current of off devices | pfet_01v8_hvt |
| `!A&!B&!C&D_N` | Y=1 | 272.1 | 266.4 | 5.736 | 2708 | -89.95% | 256.6 | -90.52% | channel current of off devices | nfet_01v8 |
| `!A&!B&C&!D_N` | Y=0 | 41.49 | 22.43 | 19.06 | 292.1 | -85.79% | 31.97 | -89.05% | channel current of off devices | pfet_01v8_hvt |
| `!A&!B&C&D_N` | Y=0 | 59.98 | 41.88 | 18.1 | 3567 | -98.32% | 45.92 | -98.71% | channel current of off devices | pfet_01v8_hvt |
| `!A&B&!C&!D_N` | Y=0 | 43.37 | 22.12 | 21.25 | 295.3 | -85.31% | 32.07 | -89.14% | channel current of off devices | pfet_01v8_hvt |
| `!A&B&!C&D_N` | Y=0 | 63.34 | 41.1 | 22.24 | 3524 | -98.20% | 45.03 | -98.72% | channel current of off devices | pfet_01v8_hvt |
| `!A&B&C&!D_N` | Y=0 | 40.02 | 19.49 | 20.53 | 171 | -76.59% | 29.33 | -82.85% | channel current of off devices | pfet_01v8_hvt |
| `!A&B&C&D_N` | Y=0 | 36.52 | 15.25 | 21.27 | 2436 | -98.50% | 20.21 | -99.17% | junction current | pfet_01v8_hvt |
| `A&!B&!C&!D_N` | Y=0 | 46.64 | 21.55 | 25.09 | 302.1 | -84.56% | 32.17 | -89.35% | channel current of off devices | pfet_01v8_hvt |
| `A&!B&!C&D_N` | Y=0 | 72.02 | 40.56 | 31.45 | 3506 | -97.95% | 44.66 | -98.73% | channel current of off devices | pfet_01v8_hvt |
| `A&!B&C&!D_N` | Y=0 | 40.5 | 18.83 | 21.66 | 172.7 | -76.55% | 29.35 | -83.00% | channel current of off devices | pfet_01v8_hvt |
| `A&!B&C&D_N` | Y=0 | 40.28 | 14.42 | 25.86 | 2442 | -98.35% | 20.3 | -99.17% | junction current | pfet_01v8_hvt |
| `A&B&!C&!D_N` | Y=0 | 42.34 | 18.97 | 23.38 | 175.5 | -75.88% | 29.44 | -83.23% | channel current of off devices | pfet_01v8_hvt |
| `A&B&!C&D_N` | Y=0 | 42.73 | 14.74 | 27.99 | 2442 | -98.25% | 20.01 | -99.18% | junction current | pfet_01v8_hvt |
| `A&B&C&!D_N` | Y=0 | 39.81 | 18.2 | 21.6 | 127.1 | -68.69% | 28.37 | -77.68% | channel current of off devices | pfet_01v8_hvt |
| `A&B&C&D_N` | Y=0 | 35.28 | 11.81 | 23.46 | 2322 | -98.48% | 17.86 | -99.23% | junction current | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!C&!D_N` | 78.55% | 15.15% | 6.29% | 0.01% | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 57.20% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 18.21% of the state, mostly GIDL and GISL |
| `!A&!B&!C&D_N` | 93.16% | 0.99% | 5.79% | 0.06% | X3 and 3 more fingers, nfet_01v8, W 2.6 um, 23.54% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 2.11% of the state, mostly junction current |
| `!A&!B&C&!D_N` | 48.50% | 26.01% | 25.46% | 0.03% | X15, nfet_01v8, W 0.65 um, 42.21% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 38.59% of the state, mostly GIDL and GISL |
| `!A&!B&C&D_N` | 69.83% | 5.91% | 24.26% | 0.00% | X13 and 3 more fingers, pfet_01v8_hvt, W 4 um, 52.85% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 11.41% of the state, mostly junction current |
| `!A&B&!C&!D_N` | 45.67% | 24.89% | 29.42% | 0.02% | X15, nfet_01v8, W 0.65 um, 40.39% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 36.42% of the state, mostly GIDL and GISL |
| `!A&B&!C&D_N` | 64.89% | 5.26% | 29.85% | 0.00% | X7 and 3 more fingers, pfet_01v8_hvt, W 4 um, 48.81% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 10.81% of the state, mostly junction current |
| `!A&B&C&!D_N` | 42.92% | 26.97% | 30.08% | 0.03% | X15, nfet_01v8, W 0.65 um, 43.77% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 40.46% of the state, mostly GIDL and GISL |
| `!A&B&C&D_N` | 41.76% | 10.34% | 47.89% | 0.00% | X17, pfet_01v8_hvt, W 1 um, 27.89% of the state, mostly channel current of off devices | X13 and 3 more fingers, pfet_01v8_hvt, W 4 um, 19.76% of the state, mostly junction current |
| `A&!B&!C&!D_N` | 41.25% | 23.14% | 35.58% | 0.02% | X15, nfet_01v8, W 0.65 um, 37.56% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 33.08% of the state, mostly GIDL and GISL |
| `A&!B&!C&D_N` | 56.32% | 4.45% | 39.22% | 0.00% | X20 and 3 more fingers, pfet_01v8_hvt, W 4 um, 42.18% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 9.51% of the state, mostly junction current |
| `A&!B&C&!D_N` | 40.80% | 26.65% | 32.52% | 0.03% | X15, nfet_01v8, W 0.65 um, 43.26% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 39.84% of the state, mostly GIDL and GISL |
| `A&!B&C&D_N` | 35.81% | 9.24% | 54.96% | 0.00% | X17, pfet_01v8_hvt, W 1 um, 25.29% of the state, mostly channel current of off devices | X13 and 3 more fingers, pfet_01v8_hvt, W 4 um, 17.12% of the state, mostly junction current |
| `A&B&!C&!D_N` | 39.33% | 25.49% | 35.15% | 0.02% | X15, nfet_01v8, W 0.65 um, 41.37% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 37.59% of the state, mostly GIDL and GISL |
| `A&B&!C&D_N` | 34.49% | 8.18% | 57.33% | 0.00% | X17, pfet_01v8_hvt, W 1 um, 23.84% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 16.02% of the state, mostly junction current |
| `A&B&C&!D_N` | 39.93% | 27.11% | 32.93% | 0.03% | X15, nfet_01v8, W 0.65 um, 44.00% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 40.74% of the state, mostly GIDL and GISL |
| `A&B&C&D_N` | 33.49% | 10.77% | 55.74% | 0.00% | X17, pfet_01v8_hvt, W 1 um, 28.87% of the state, mostly channel current of off devices | X13 and 3 more fingers, pfet_01v8_hvt, W 4 um, 20.79% of the state, mostly junction current |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 7.597 | 7.463 | 8.362 | 7.583 | 8.85 | -14.16% | -14.32% | -18.03% | -9.93% |
| B | 7.137 | 5.128 | 8.372 | 7.034 | 8.704 | -18.01% | -19.19% | -22.14% | -13.29% |
| C | 6.545 | 5.121 | 8.385 | 6.438 | 8.564 | -23.57% | -24.83% | -28.18% | -18.20% |
| D_N | 2.122 | 2.122 | 2.122 | 2.122 | 2.483 | -14.55% | -14.54% | -17.61% | -11.25% |

## sky130_fd_sc_hd__ebufn_8

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!TE_B` | Z=0 | 157 | 131 | 25.94 | 2864 | -94.52% | 148.9 | -94.80% | channel current of off devices | pfet_01v8_hvt |
| `!A&TE_B` | Z=off | 83.77 | 52.42 | 31.35 | 1131 | -92.59% | 61.53 | -94.56% | channel current of off devices | pfet_01v8_hvt |
| `A&!TE_B` | Z=1 | 172.5 | 166 | 6.485 | 1785 | -90.34% | 162.9 | -90.87% | channel current of off devices | nfet_01v8 |
| `A&TE_B` | Z=off | 73.8 | 43.69 | 30.11 | 2540 | -97.10% | 52.42 | -97.94% | channel current of off devices | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!TE_B` | 80.97% | 13.75% | 5.25% | 0.02% | X0 and 7 more fingers, pfet_01v8_hvt, W 8 um, 51.91% of the state, mostly channel current of off devices | X0 and 7 more fingers, pfet_01v8_hvt, W 8 um, 16.53% of the state, mostly GIDL and GISL |
| `!A&TE_B` | 60.65% | 16.33% | 22.99% | 0.02% | X14 and 1 more fingers, nfet_01v8, W 1.3 um, 38.23% of the state, mostly channel current of off devices | X0 and 7 more fingers, pfet_01v8_hvt, W 8 um, 24.47% of the state, mostly GIDL and GISL |
| `A&!TE_B` | 91.16% | 3.13% | 5.65% | 0.05% | X2 and 7 more fingers, nfet_01v8, W 5.2 um, 74.27% of the state, mostly channel current of off devices | X17 and 1 more fingers, pfet_01v8_hvt, W 2 um, 3.76% of the state, mostly GIDL and GISL |
| `A&TE_B` | 59.20% | 10.97% | 29.83% | 0.00% | X17 and 1 more fingers, pfet_01v8_hvt, W 2 um, 27.60% of the state, mostly channel current of off devices | X0 and 7 more fingers, pfet_01v8_hvt, W 8 um, 14.79% of the state, mostly junction current |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 4.244 | 4.244 | 4.244 | 4.244 | 4.599 | -7.72% | -7.72% | -11.55% | -3.55% |
| TE_B | 10.01 | 9.969 | 10.05 | 9.997 | 10.87 | -7.91% | -8.03% | -15.30% | 0.90% |
| Z | 15.15 | 13.53 | 16.77 | 11.97 | 9.667 | 56.74% | 23.83% |  |  |

## sky130_fd_sc_hd__inv_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A` | Y=1 | 17.52 | 17.52 | 3.039e-06 | 16.39 | 6.88% | 15.23 | -7.05% | channel current of off devices | nfet_01v8 |
| `A` | Y=0 | 15.92 | 10.19 | 5.736 | 2300 | -99.31% | 12.9 | -99.44% | channel current of off devices | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A` | 86.81% | 0.00% | 13.13% | 0.06% | X0, nfet_01v8, W 0.65 um, 100.00% of the state, mostly channel current of off devices | none |
| `A` | 63.97% | 16.95% | 19.08% | 0.00% | X1, pfet_01v8_hvt, W 1 um, 63.97% of the state, mostly channel current of off devices | X1, pfet_01v8_hvt, W 1 um, 36.03% of the state, mostly junction current |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 2.122 | 2.122 | 2.122 | 2.122 | 2.362 | -10.17% | -10.14% | -13.09% | -7.05% |

## sky130_fd_sc_hd__nand2_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B` | Y=1 | 5.08 | 5.08 | 2.031e-07 | 6.013 | -15.51% | 1.735 | -71.14% | channel current of off devices | nfet_01v8 |
| `!A&B` | Y=1 | 17.52 | 17.52 | 1.245e-06 | 21.19 | -17.35% | 15.23 | -28.12% | channel current of off devices | nfet_01v8 |
| `A&!B` | Y=1 | 15.83 | 15.83 | 1.125e-06 | 18.8 | -15.79% | 12.03 | -35.98% | channel current of off devices | nfet_01v8 |
| `A&B` | Y=0 | 26.86 | 20.37 | 6.485 | 2477 | -98.92% | 25.8 | -98.96% | channel current of off devices | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B` | 54.70% | 0.00% | 45.28% | 0.03% | X3, nfet_01v8, W 0.65 um, 100.00% of the state, mostly channel current of off devices | none |
| `!A&B` | 86.81% | 0.00% | 13.13% | 0.06% | X3, nfet_01v8, W 0.65 um, 100.00% of the state, mostly channel current of off devices | none |
| `A&!B` | 75.41% | 0.00% | 24.58% | 0.01% | X2, nfet_01v8, W 0.65 um, 80.45% of the state, mostly channel current of off devices | none |
| `A&B` | 75.85% | 20.10% | 4.05% | 0.00% | X0, pfet_01v8_hvt, W 1 um, 37.93% of the state, mostly channel current of off devices | X0, pfet_01v8_hvt, W 1 um, 12.07% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 1.812 | 1.501 | 2.122 | 1.808 | 2.371 | -23.60% | -23.76% | -25.77% | -21.33% |
| B | 1.981 | 1.879 | 2.083 | 1.98 | 2.387 | -17.02% | -17.03% | -19.94% | -13.87% |

## sky130_fd_sc_hd__nor2_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B` | Y=1 | 32.02 | 32.02 | 1.266e-05 | 38.84 | -17.55% | 30.47 | -21.55% | channel current of off devices | nfet_01v8 |
| `!A&B` | Y=0 | 15.92 | 10.19 | 5.736 | 1297 | -98.77% | 12.9 | -99.01% | channel current of off devices | pfet_01v8_hvt |
| `A&!B` | Y=0 | 12.06 | 7.955 | 4.105 | 954.8 | -98.74% | 8.255 | -99.14% | channel current of off devices | pfet_01v8_hvt |
| `A&B` | Y=0 | 7.713 | 1.357 | 6.356 | 202.6 | -96.19% | 4.184 | -97.93% | junction current | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B` | 94.97% | 0.00% | 4.97% | 0.06% | X1, nfet_01v8, W 0.65 um, 50.00% of the state, mostly channel current of off devices | none |
| `!A&B` | 63.97% | 16.95% | 19.08% | 0.00% | X3, pfet_01v8_hvt, W 1 um, 63.97% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 36.03% of the state, mostly junction current |
| `A&!B` | 65.96% | 1.83% | 32.20% | 0.00% | X0, pfet_01v8_hvt, W 1 um, 65.96% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 28.69% of the state, mostly junction current |
| `A&B` | 17.60% | 34.98% | 47.42% | 0.00% | X0, pfet_01v8_hvt, W 1 um, 17.60% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 78.38% of the state, mostly junction current |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 1.982 | 1.866 | 2.097 | 1.981 | 2.437 | -18.69% | -18.71% | -21.43% | -15.79% |
| B | 1.704 | 1.286 | 2.121 | 1.702 | 2.405 | -29.16% | -29.22% | -33.12% | -24.71% |

## sky130_fd_sc_hd__clkinvlp_2

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A` | Y=1 | 4.242 | 4.242 | 2.54e-07 | 5.529 | -23.27% | 1.242 | -77.54% | junction current | nfet_01v8 |
| `A` | Y=0 | 1.499 | 0.2948 | 1.204 | 17.4 | -91.39% | 0.4063 | -97.67% | junction current | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A` | 48.71% | 0.00% | 51.26% | 0.02% | X0, nfet_01v8, W 0.55 um, 100.00% of the state, mostly junction current | none |
| `A` | 19.67% | 5.03% | 75.30% | 0.00% | X1 and 1 more fingers, pfet_01v8_hvt, W 2 um, 19.67% of the state, mostly channel current of off devices | X1 and 1 more fingers, pfet_01v8_hvt, W 2 um, 80.33% of the state, mostly junction current |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 4.616 | 4.616 | 4.616 | 4.62 | 4.708 | -1.96% | -1.86% | -7.93% | 4.92% |

## Histograms

Each histogram counts the states whose error against the shipped table falls in each bin, on the layout netlist. A bin holds its lower edge, and the last bin holds every error of +1000% and above. The drawings label the bins by their lower edges.

### By state class

| Error | COUT=0 SUM=0 | COUT=0 SUM=1 | COUT=1 SUM=0 | COUT=1 SUM=1 | X=0 | X=1 | Y=0 | Y=1 | Z=0 | Z=1 | Z=off |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| -100% to -90% | 1 | 3 | 3 | 1 | 39 | 38 | 14 | 0 | 1 | 1 | 2 |
| -90% to -80% | 0 | 0 | 0 | 0 | 0 | 11 | 3 | 1 | 0 | 0 | 0 |
| -80% to -70% | 0 | 0 | 0 | 0 | 0 | 3 | 3 | 0 | 0 | 0 | 0 |
| -70% to -60% | 0 | 0 | 0 | 0 | 0 | 9 | 1 | 0 | 0 | 0 | 0 |
| -60% to -50% | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 0 | 0 |
| -50% to -40% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -40% to -30% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -30% to -20% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| -20% to -10% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 0 | 0 |
| -10% to 0% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0% to 10% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| 10% to 20% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 20% to 30% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 30% to 40% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 50% to 75% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 75% to 100% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 100% to 150% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 150% to 200% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 200% to 300% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 300% to 500% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 500% to 1000% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1000% and above | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

![By state class](histograms/kit_comparison_tt_100C_1v80_class.png)

Drawn by gnuplot from `bin/roleak compare -corner tt_100C_1v80` at commit b8b99e5, the run that wrote this report.

### By cell

| Error | a2111o_1 | mux4_2 | fa_1 | xnor3_1 | nor4b_4 | ebufn_8 | inv_1 | nand2_1 | nor2_1 | clkinvlp_2 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| -100% to -90% | 10 | 59 | 8 | 8 | 8 | 4 | 1 | 1 | 3 | 1 |
| -90% to -80% | 6 | 5 | 0 | 0 | 4 | 0 | 0 | 0 | 0 | 0 |
| -80% to -70% | 3 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 0 |
| -70% to -60% | 9 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| -60% to -50% | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -50% to -40% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -40% to -30% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -30% to -20% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| -20% to -10% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 1 | 0 |
| -10% to 0% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0% to 10% | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| 10% to 20% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 20% to 30% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 30% to 40% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 50% to 75% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 75% to 100% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 100% to 150% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 150% to 200% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 200% to 300% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 300% to 500% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 500% to 1000% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1000% and above | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

![By cell](histograms/kit_comparison_tt_100C_1v80_cell.png)

Drawn by gnuplot from `bin/roleak compare -corner tt_100C_1v80` at commit b8b99e5, the run that wrote this report.

### By dominant device type

| Error | nfet_01v8 | pfet_01v8_hvt |
| --- | ---: | ---: |
| -100% to -90% | 35 | 68 |
| -90% to -80% | 12 | 3 |
| -80% to -70% | 3 | 3 |
| -70% to -60% | 9 | 1 |
| -60% to -50% | 4 | 0 |
| -50% to -40% | 0 | 0 |
| -40% to -30% | 0 | 0 |
| -30% to -20% | 1 | 0 |
| -20% to -10% | 4 | 0 |
| -10% to 0% | 0 | 0 |
| 0% to 10% | 1 | 0 |
| 10% to 20% | 0 | 0 |
| 20% to 30% | 0 | 0 |
| 30% to 40% | 0 | 0 |
| 40% to 50% | 0 | 0 |
| 50% to 75% | 0 | 0 |
| 75% to 100% | 0 | 0 |
| 100% to 150% | 0 | 0 |
| 150% to 200% | 0 | 0 |
| 200% to 300% | 0 | 0 |
| 300% to 500% | 0 | 0 |
| 500% to 1000% | 0 | 0 |
| 1000% and above | 0 | 0 |

![By dominant device type](histograms/kit_comparison_tt_100C_1v80_device.png)

Drawn by gnuplot from `bin/roleak compare -corner tt_100C_1v80` at commit b8b99e5, the run that wrote this report.
