# Kit comparison at tt_100C_1v80

Made by `make reports` (`bin/roleak compare -corner tt_100C_1v80`) from commit 9b19ee9 and the leakage sessions named in the table.

Each state's error is (measured - shipped) / shipped, taken against the shipped `leakage_power` whose `when` the state satisfies. The kit median of a cell is the median of its absolute state errors. Every figure is measured on the layout netlist, the kit's subckt with each device's junction geometry from the layout, and the kit netlist's figure is given beside it. A cell whose kit median on the layout netlist is at most 25% is merged into the corner's library.

| Cell | States | Kit median | On the kit netlist | Merged | Leakage session |
| --- | ---: | ---: | ---: | --- | --- |
| sky130_fd_sc_hd__a2111o_1 | 32 | 76.23% | 83.65% | no | `ab37cefcdc87` |
| sky130_fd_sc_hd__mux4_2 | 64 | 95.66% | 96.55% | no | `7d78fba034a6` |
| sky130_fd_sc_hd__fa_1 | 8 | 97.17% | 97.65% | no | `6d21d35764d6` |
| sky130_fd_sc_hd__xnor3_1 | 8 | 95.99% | 96.69% | no | `79a69a5a77e6` |
| sky130_fd_sc_hd__nor4b_4 | 16 | 93.16% | 93.55% | no | `b4b5f3f984cd` |
| sky130_fd_sc_hd__ebufn_8 | 4 | 93.56% | 94.68% | no | `e0d195ba3afe` |
| sky130_fd_sc_hd__inv_1 | 2 | 53.09% | 53.24% | no | `e2ff4e8a6fca` |
| sky130_fd_sc_hd__nand2_1 | 4 | 16.57% | 53.56% | yes | `b899d83e94d6` |
| sky130_fd_sc_hd__nor2_1 | 4 | 97.47% | 98.47% | no | `95b4dccbc24e` |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 57.33% | 87.60% | no | `6ab2da5eceee` |

## sky130_fd_sc_hd__a2111o_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A1&!A2&!B1&!C1&!D1` | X=0 | 69.6 | 63.74 | 5.857 | 2181 | -96.81% | 60.34 | -97.23% |
| `!A1&!A2&!B1&!C1&D1` | X=1 | 34.35 | 28.11 | 6.239 | 653.4 | -94.74% | 28.14 | -95.69% |
| `!A1&!A2&!B1&C1&!D1` | X=1 | 30.65 | 25.88 | 4.769 | 337.5 | -90.92% | 23.49 | -93.04% |
| `!A1&!A2&!B1&C1&D1` | X=1 | 26.24 | 19.27 | 6.968 | 90.69 | -71.07% | 19.42 | -78.59% |
| `!A1&!A2&B1&!C1&!D1` | X=1 | 31.82 | 25.66 | 6.158 | 294.7 | -89.20% | 23.27 | -92.11% |
| `!A1&!A2&B1&!C1&D1` | X=1 | 26.98 | 19.15 | 7.828 | 85.58 | -68.48% | 19.44 | -77.28% |
| `!A1&!A2&B1&C1&!D1` | X=1 | 24.95 | 19.16 | 5.79 | 82.07 | -69.60% | 17.06 | -79.21% |
| `!A1&!A2&B1&C1&D1` | X=1 | 25.83 | 18.43 | 7.395 | 61.58 | -58.06% | 18.76 | -69.54% |
| `!A1&A2&!B1&!C1&!D1` | X=0 | 82.09 | 76.23 | 5.857 | 2207 | -96.28% | 73.84 | -96.65% |
| `!A1&A2&!B1&!C1&D1` | X=1 | 34.35 | 28.11 | 6.239 | 653.4 | -94.74% | 28.14 | -95.69% |
| `!A1&A2&!B1&C1&!D1` | X=1 | 30.65 | 25.88 | 4.769 | 337.5 | -90.92% | 23.49 | -93.04% |
| `!A1&A2&!B1&C1&D1` | X=1 | 26.24 | 19.27 | 6.968 | 90.69 | -71.07% | 19.42 | -78.59% |
| `!A1&A2&B1&!C1&!D1` | X=1 | 31.82 | 25.66 | 6.158 | 294.7 | -89.20% | 23.27 | -92.11% |
| `!A1&A2&B1&!C1&D1` | X=1 | 26.98 | 19.15 | 7.828 | 85.58 | -68.48% | 19.44 | -77.28% |
| `!A1&A2&B1&C1&!D1` | X=1 | 24.95 | 19.16 | 5.79 | 82.07 | -69.60% | 17.06 | -79.21% |
| `!A1&A2&B1&C1&D1` | X=1 | 25.83 | 18.43 | 7.395 | 61.58 | -58.06% | 18.76 | -69.54% |
| `A1&!A2&!B1&!C1&!D1` | X=0 | 80.32 | 74.46 | 5.857 | 2197 | -96.34% | 70.64 | -96.78% |
| `A1&!A2&!B1&!C1&D1` | X=1 | 34.35 | 28.11 | 6.239 | 653.4 | -94.74% | 28.14 | -95.69% |
| `A1&!A2&!B1&C1&!D1` | X=1 | 30.65 | 25.88 | 4.769 | 337.5 | -90.92% | 23.49 | -93.04% |
| `A1&!A2&!B1&C1&D1` | X=1 | 26.24 | 19.27 | 6.968 | 90.69 | -71.07% | 19.42 | -78.59% |
| `A1&!A2&B1&!C1&!D1` | X=1 | 31.82 | 25.66 | 6.158 | 294.7 | -89.20% | 23.27 | -92.11% |
| `A1&!A2&B1&!C1&D1` | X=1 | 26.98 | 19.15 | 7.828 | 85.58 | -68.48% | 19.44 | -77.28% |
| `A1&!A2&B1&C1&!D1` | X=1 | 24.95 | 19.16 | 5.79 | 82.07 | -69.60% | 17.06 | -79.21% |
| `A1&!A2&B1&C1&D1` | X=1 | 25.83 | 18.43 | 7.395 | 61.58 | -58.06% | 18.76 | -69.54% |
| `A1&A2&!B1&!C1&!D1` | X=1 | 44.46 | 32.84 | 11.62 | 830.3 | -94.65% | 30.67 | -96.31% |
| `A1&A2&!B1&!C1&D1` | X=1 | 29.23 | 19.59 | 9.638 | 188.9 | -84.52% | 20.55 | -89.12% |
| `A1&A2&!B1&C1&!D1` | X=1 | 27.01 | 19.47 | 7.546 | 158.1 | -82.91% | 18.03 | -88.60% |
| `A1&A2&!B1&C1&D1` | X=1 | 26.07 | 18.34 | 7.728 | 77.32 | -66.29% | 18.98 | -75.45% |
| `A1&A2&B1&!C1&!D1` | X=1 | 28.05 | 19.57 | 8.487 | 150.7 | -81.39% | 17.95 | -88.09% |
| `A1&A2&B1&!C1&D1` | X=1 | 26.82 | 18.35 | 8.468 | 74.6 | -64.05% | 19.01 | -74.52% |
| `A1&A2&B1&C1&!D1` | X=1 | 24.79 | 18.36 | 6.435 | 72.4 | -65.76% | 16.67 | -76.97% |
| `A1&A2&B1&C1&D1` | X=1 | 25.8 | 18.11 | 7.688 | 57.87 | -55.42% | 18.61 | -67.84% |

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

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A0&!A1&!A2&!A3&!S0&!S1` | X=0 | 64.6 | 58.12 | 6.485 | 1533 | -95.79% | 47.08 | -96.93% |
| `!A0&!A1&!A2&!A3&!S0&S1` | X=0 | 71.96 | 60.59 | 11.37 | 2195 | -96.72% | 53.87 | -97.55% |
| `!A0&!A1&!A2&!A3&S0&!S1` | X=0 | 72.14 | 60.77 | 11.37 | 2165 | -96.67% | 53.87 | -97.51% |
| `!A0&!A1&!A2&!A3&S0&S1` | X=0 | 79.5 | 63.24 | 16.26 | 2827 | -97.19% | 60.66 | -97.85% |
| `!A0&!A1&!A2&A3&!S0&!S1` | X=0 | 70.29 | 63.81 | 6.485 | 1557 | -95.49% | 53.76 | -96.55% |
| `!A0&!A1&!A2&A3&!S0&S1` | X=0 | 77.65 | 66.28 | 11.37 | 2219 | -96.50% | 60.55 | -97.27% |
| `!A0&!A1&!A2&A3&S0&!S1` | X=0 | 98.33 | 73.71 | 24.62 | 2967 | -96.69% | 79.67 | -97.31% |
| `!A0&!A1&!A2&A3&S0&S1` | X=1 | 110.7 | 86.56 | 24.11 | 2223 | -95.02% | 91.13 | -95.90% |
| `!A0&!A1&A2&!A3&!S0&!S1` | X=0 | 89.38 | 71.09 | 18.28 | 2309 | -96.13% | 72.88 | -96.84% |
| `!A0&!A1&A2&!A3&!S0&S1` | X=1 | 101.7 | 83.94 | 17.77 | 1565 | -93.50% | 84.34 | -94.61% |
| `!A0&!A1&A2&!A3&S0&!S1` | X=0 | 77.85 | 66.47 | 11.37 | 2189 | -96.44% | 60.55 | -97.23% |
| `!A0&!A1&A2&!A3&S0&S1` | X=0 | 85.2 | 68.94 | 16.26 | 2851 | -97.01% | 67.34 | -97.64% |
| `!A0&!A1&A2&A3&!S0&!S1` | X=0 | 88.32 | 69.03 | 19.28 | 2109 | -95.81% | 71.27 | -96.62% |
| `!A0&!A1&A2&A3&!S0&S1` | X=1 | 100.6 | 81.88 | 18.77 | 1365 | -92.62% | 82.73 | -93.94% |
| `!A0&!A1&A2&A3&S0&!S1` | X=0 | 97.08 | 71.8 | 25.27 | 2769 | -96.49% | 78.06 | -97.18% |
| `!A0&!A1&A2&A3&S0&S1` | X=1 | 109.4 | 84.65 | 24.76 | 2025 | -94.60% | 89.52 | -95.58% |
| `!A0&A1&!A2&!A3&!S0&!S1` | X=0 | 70.16 | 63.68 | 6.485 | 1556 | -95.49% | 53.76 | -96.55% |
| `!A0&A1&!A2&!A3&!S0&S1` | X=0 | 77.52 | 66.14 | 11.37 | 2218 | -96.51% | 60.55 | -97.27% |
| `!A0&A1&!A2&!A3&S0&!S1` | X=1 | 102.4 | 83.83 | 18.56 | 1756 | -94.17% | 84.34 | -95.20% |
| `!A0&A1&!A2&!A3&S0&S1` | X=0 | 104.8 | 75.92 | 28.85 | 3824 | -97.26% | 86.46 | -97.74% |
| `!A0&A1&!A2&A3&!S0&!S1` | X=0 | 75.85 | 69.37 | 6.485 | 1581 | -95.20% | 60.44 | -96.18% |
| `!A0&A1&!A2&A3&!S0&S1` | X=0 | 83.21 | 71.84 | 11.37 | 2243 | -96.29% | 67.23 | -97.00% |
| `!A0&A1&!A2&A3&S0&!S1` | X=1 | 101.7 | 69.91 | 31.81 | 2219 | -95.42% | 83.28 | -96.25% |
| `!A0&A1&!A2&A3&S0&S1` | X=1 | 109.1 | 72.38 | 36.7 | 2881 | -96.21% | 90.07 | -96.87% |
| `!A0&A1&A2&!A3&!S0&!S1` | X=0 | 94.94 | 76.65 | 18.28 | 2333 | -95.93% | 79.56 | -96.59% |
| `!A0&A1&A2&!A3&!S0&S1` | X=1 | 107.3 | 89.5 | 17.77 | 1589 | -93.25% | 91.02 | -94.27% |
| `!A0&A1&A2&!A3&S0&!S1` | X=1 | 108.1 | 89.53 | 18.56 | 1780 | -93.93% | 91.02 | -94.89% |
| `!A0&A1&A2&!A3&S0&S1` | X=0 | 110.5 | 81.62 | 28.85 | 3848 | -97.13% | 93.14 | -97.58% |
| `!A0&A1&A2&A3&!S0&!S1` | X=0 | 93.87 | 74.59 | 19.28 | 2132 | -95.60% | 77.96 | -96.34% |
| `!A0&A1&A2&A3&!S0&S1` | X=1 | 106.2 | 87.44 | 18.77 | 1388 | -92.35% | 89.41 | -93.56% |
| `!A0&A1&A2&A3&S0&!S1` | X=1 | 100.5 | 68.01 | 32.46 | 2021 | -95.03% | 81.68 | -95.96% |
| `!A0&A1&A2&A3&S0&S1` | X=1 | 107.8 | 70.47 | 37.35 | 2683 | -95.98% | 88.47 | -96.70% |
| `A0&!A1&!A2&!A3&!S0&!S1` | X=1 | 94.31 | 81.31 | 13 | 816.6 | -88.45% | 77.55 | -90.50% |
| `A0&!A1&!A2&!A3&!S0&S1` | X=0 | 96.7 | 73.41 | 23.29 | 2885 | -96.65% | 79.67 | -97.24% |
| `A0&!A1&!A2&!A3&S0&!S1` | X=0 | 77.85 | 66.47 | 11.37 | 2190 | -96.44% | 60.55 | -97.23% |
| `A0&!A1&!A2&!A3&S0&S1` | X=0 | 85.2 | 68.94 | 16.26 | 2852 | -97.01% | 67.34 | -97.64% |
| `A0&!A1&!A2&A3&!S0&!S1` | X=1 | 100 | 87 | 13 | 841.2 | -88.11% | 84.23 | -89.99% |
| `A0&!A1&!A2&A3&!S0&S1` | X=0 | 102.4 | 79.1 | 23.29 | 2909 | -96.48% | 86.35 | -97.03% |
| `A0&!A1&!A2&A3&S0&!S1` | X=0 | 104 | 79.42 | 24.62 | 2992 | -96.52% | 86.35 | -97.11% |
| `A0&!A1&!A2&A3&S0&S1` | X=1 | 116.4 | 92.26 | 24.11 | 2248 | -94.82% | 97.81 | -95.65% |
| `A0&!A1&A2&!A3&!S0&!S1` | X=1 | 92.23 | 67.44 | 24.8 | 1255 | -92.65% | 76.49 | -93.90% |
| `A0&!A1&A2&!A3&!S0&S1` | X=1 | 99.59 | 69.91 | 29.68 | 1917 | -94.80% | 83.28 | -95.65% |
| `A0&!A1&A2&!A3&S0&!S1` | X=0 | 83.55 | 72.18 | 11.37 | 2214 | -96.23% | 67.23 | -96.96% |
| `A0&!A1&A2&!A3&S0&S1` | X=0 | 90.91 | 74.65 | 16.26 | 2876 | -96.84% | 74.03 | -97.43% |
| `A0&!A1&A2&A3&!S0&!S1` | X=1 | 91.17 | 65.37 | 25.8 | 1054 | -91.35% | 74.89 | -92.90% |
| `A0&!A1&A2&A3&!S0&S1` | X=1 | 98.53 | 67.84 | 30.68 | 1716 | -94.26% | 81.68 | -95.24% |
| `A0&!A1&A2&A3&S0&!S1` | X=0 | 102.8 | 77.51 | 25.27 | 2794 | -96.32% | 84.75 | -96.97% |
| `A0&!A1&A2&A3&S0&S1` | X=1 | 115.1 | 90.35 | 24.76 | 2050 | -94.38% | 96.2 | -95.31% |
| `A0&A1&!A2&!A3&!S0&!S1` | X=1 | 93.17 | 79.31 | 13.86 | 660.1 | -85.88% | 75.94 | -88.50% |
| `A0&A1&!A2&!A3&!S0&S1` | X=0 | 95.55 | 71.41 | 24.15 | 2728 | -96.50% | 78.06 | -97.14% |
| `A0&A1&!A2&!A3&S0&!S1` | X=1 | 101.1 | 81.9 | 19.25 | 1563 | -93.53% | 82.73 | -94.71% |
| `A0&A1&!A2&!A3&S0&S1` | X=0 | 103.5 | 74 | 29.54 | 3631 | -97.15% | 84.85 | -97.66% |
| `A0&A1&!A2&A3&!S0&!S1` | X=1 | 98.86 | 85.01 | 13.86 | 684.7 | -85.56% | 82.62 | -87.93% |
| `A0&A1&!A2&A3&!S0&S1` | X=0 | 101.2 | 77.1 | 24.15 | 2753 | -96.32% | 84.75 | -96.92% |
| `A0&A1&!A2&A3&S0&!S1` | X=1 | 100.5 | 67.99 | 32.5 | 2027 | -95.04% | 81.68 | -95.97% |
| `A0&A1&!A2&A3&S0&S1` | X=1 | 107.8 | 70.46 | 37.38 | 2689 | -95.99% | 88.47 | -96.71% |
| `A0&A1&A2&!A3&!S0&!S1` | X=1 | 91.09 | 65.44 | 25.65 | 1098 | -91.71% | 74.89 | -93.18% |
| `A0&A1&A2&!A3&!S0&S1` | X=1 | 98.45 | 67.91 | 30.54 | 1760 | -94.41% | 81.68 | -95.36% |
| `A0&A1&A2&!A3&S0&!S1` | X=1 | 106.9 | 87.61 | 19.25 | 1588 | -93.27% | 89.41 | -94.37% |
| `A0&A1&A2&!A3&S0&S1` | X=0 | 109.2 | 79.7 | 29.54 | 3656 | -97.01% | 91.54 | -97.50% |
| `A0&A1&A2&A3&!S0&!S1` | X=1 | 90.03 | 63.37 | 26.66 | 897.4 | -89.97% | 73.28 | -91.83% |
| `A0&A1&A2&A3&!S0&S1` | X=1 | 97.39 | 65.84 | 31.54 | 1559 | -93.76% | 80.07 | -94.87% |
| `A0&A1&A2&A3&S0&!S1` | X=1 | 99.23 | 66.08 | 33.15 | 1829 | -94.57% | 80.07 | -95.62% |
| `A0&A1&A2&A3&S0&S1` | X=1 | 106.6 | 68.55 | 38.03 | 2491 | -95.72% | 86.86 | -96.51% |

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

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A&!B&!CIN` | COUT=0 SUM=0 | 54.44 | 42.97 | 11.47 | 3116 | -98.25% | 40.42 | -98.70% |
| `!A&!B&CIN` | COUT=0 SUM=1 | 62.51 | 47.36 | 15.15 | 2074 | -96.99% | 51.06 | -97.54% |
| `!A&B&!CIN` | COUT=0 SUM=1 | 57.62 | 45.35 | 12.28 | 2039 | -97.17% | 47.73 | -97.66% |
| `!A&B&CIN` | COUT=1 SUM=0 | 61.95 | 47.04 | 14.91 | 2113 | -97.07% | 51.72 | -97.55% |
| `A&!B&!CIN` | COUT=0 SUM=1 | 58.67 | 45.17 | 13.5 | 2064 | -97.16% | 48.84 | -97.63% |
| `A&!B&CIN` | COUT=1 SUM=0 | 57.6 | 45.21 | 12.39 | 2084 | -97.24% | 47.73 | -97.71% |
| `A&B&!CIN` | COUT=1 SUM=0 | 60.46 | 45.52 | 14.94 | 2283 | -97.35% | 49.39 | -97.84% |
| `A&B&CIN` | COUT=1 SUM=1 | 63.39 | 43.53 | 19.86 | 1071 | -94.08% | 52.9 | -95.06% |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 4 | 3.993 | 4.004 | 3.996 | 6.851 | -41.62% | -41.68% | -42.61% | -40.56% |
| B | 3.721 | 3.586 | 3.806 | 3.696 | 6.117 | -39.16% | -39.58% | -40.40% | -37.85% |
| CIN | 2.659 | 2.447 | 2.903 | 2.656 | 4.574 | -41.87% | -41.94% | -42.81% | -40.89% |

## sky130_fd_sc_hd__xnor3_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A&!B&!C` | X=1 | 176.3 | 152.3 | 23.98 | 2200 | -91.99% | 146.8 | -93.33% |
| `!A&!B&C` | X=0 | 181.3 | 148.4 | 32.86 | 4297 | -95.78% | 151.3 | -96.48% |
| `!A&B&!C` | X=0 | 164.7 | 129.9 | 34.83 | 5972 | -97.24% | 131.2 | -97.80% |
| `!A&B&C` | X=1 | 173.2 | 137.3 | 35.89 | 5400 | -96.79% | 140.3 | -97.40% |
| `A&!B&!C` | X=0 | 177.6 | 150.1 | 27.52 | 3214 | -94.47% | 144.5 | -95.51% |
| `A&!B&C` | X=1 | 186.1 | 157.5 | 28.58 | 2642 | -92.96% | 153.6 | -94.19% |
| `A&B&!C` | X=1 | 164.2 | 136.1 | 28.14 | 4312 | -96.19% | 133.5 | -96.90% |
| `A&B&C` | X=0 | 169.2 | 132.2 | 37.02 | 6409 | -97.36% | 138 | -97.85% |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 2.107 | 2.107 | 2.107 | 2.107 | 2.509 | -16.03% | -16.03% | -20.11% | -11.55% |
| B | 4.566 | 4.494 | 4.638 | 4.566 | 5.33 | -14.34% | -14.34% | -16.27% | -12.30% |
| C | 2.669 | 2.037 | 3.302 | 2.67 | 3.534 | -24.46% | -24.46% | -26.54% | -22.24% |

## sky130_fd_sc_hd__nor4b_4

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A&!B&!C&!D_N` | Y=0 | 71.23 | 58.26 | 12.97 | 1957 | -96.36% | 66.84 | -96.59% |
| `!A&!B&!C&D_N` | Y=1 | 272.1 | 266.4 | 5.736 | 2708 | -89.95% | 256.6 | -90.52% |
| `!A&!B&C&!D_N` | Y=0 | 41.49 | 22.43 | 19.06 | 292.1 | -85.79% | 31.97 | -89.05% |
| `!A&!B&C&D_N` | Y=0 | 59.98 | 41.88 | 18.1 | 3567 | -98.32% | 45.92 | -98.71% |
| `!A&B&!C&!D_N` | Y=0 | 43.37 | 22.12 | 21.25 | 295.3 | -85.31% | 32.07 | -89.14% |
| `!A&B&!C&D_N` | Y=0 | 63.34 | 41.1 | 22.24 | 3524 | -98.20% | 45.03 | -98.72% |
| `!A&B&C&!D_N` | Y=0 | 40.02 | 19.49 | 20.53 | 171 | -76.59% | 29.33 | -82.85% |
| `!A&B&C&D_N` | Y=0 | 36.52 | 15.25 | 21.27 | 2436 | -98.50% | 20.21 | -99.17% |
| `A&!B&!C&!D_N` | Y=0 | 46.64 | 21.55 | 25.09 | 302.1 | -84.56% | 32.17 | -89.35% |
| `A&!B&!C&D_N` | Y=0 | 72.02 | 40.56 | 31.45 | 3506 | -97.95% | 44.66 | -98.73% |
| `A&!B&C&!D_N` | Y=0 | 40.5 | 18.83 | 21.66 | 172.7 | -76.55% | 29.35 | -83.00% |
| `A&!B&C&D_N` | Y=0 | 40.28 | 14.42 | 25.86 | 2442 | -98.35% | 20.3 | -99.17% |
| `A&B&!C&!D_N` | Y=0 | 42.34 | 18.97 | 23.38 | 175.5 | -75.88% | 29.44 | -83.23% |
| `A&B&!C&D_N` | Y=0 | 42.73 | 14.74 | 27.99 | 2442 | -98.25% | 20.01 | -99.18% |
| `A&B&C&!D_N` | Y=0 | 39.81 | 18.2 | 21.6 | 127.1 | -68.69% | 28.37 | -77.68% |
| `A&B&C&D_N` | Y=0 | 35.28 | 11.81 | 23.46 | 2322 | -98.48% | 17.86 | -99.23% |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 7.597 | 7.463 | 8.362 | 7.583 | 8.85 | -14.16% | -14.32% | -18.03% | -9.93% |
| B | 7.137 | 5.128 | 8.372 | 7.034 | 8.704 | -18.01% | -19.19% | -22.14% | -13.29% |
| C | 6.545 | 5.121 | 8.385 | 6.438 | 8.564 | -23.57% | -24.83% | -28.18% | -18.20% |
| D_N | 2.122 | 2.122 | 2.122 | 2.122 | 2.483 | -14.55% | -14.54% | -17.61% | -11.25% |

## sky130_fd_sc_hd__ebufn_8

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A&!TE_B` | Z=0 | 157 | 131 | 25.94 | 2864 | -94.52% | 148.9 | -94.80% |
| `!A&TE_B` | Z=off | 83.77 | 52.42 | 31.35 | 1131 | -92.59% | 61.53 | -94.56% |
| `A&!TE_B` | Z=1 | 172.5 | 166 | 6.485 | 1785 | -90.34% | 162.9 | -90.87% |
| `A&TE_B` | Z=off | 73.8 | 43.69 | 30.11 | 2540 | -97.10% | 52.42 | -97.94% |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 4.244 | 4.244 | 4.244 | 4.244 | 4.599 | -7.72% | -7.72% | -11.55% | -3.55% |
| TE_B | 10.01 | 9.969 | 10.05 | 9.997 | 10.87 | -7.91% | -8.03% | -15.30% | 0.90% |
| Z | 15.15 | 13.53 | 16.77 | 11.97 | 9.667 | 56.74% | 23.83% |  |  |

## sky130_fd_sc_hd__inv_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A` | Y=1 | 17.52 | 17.52 | 3.039e-06 | 16.39 | 6.88% | 15.23 | -7.05% |
| `A` | Y=0 | 15.92 | 10.19 | 5.736 | 2300 | -99.31% | 12.9 | -99.44% |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 2.122 | 2.122 | 2.122 | 2.122 | 2.362 | -10.17% | -10.14% | -13.09% | -7.05% |

## sky130_fd_sc_hd__nand2_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A&!B` | Y=1 | 5.08 | 5.08 | 2.031e-07 | 6.013 | -15.51% | 1.735 | -71.14% |
| `!A&B` | Y=1 | 17.52 | 17.52 | 1.245e-06 | 21.19 | -17.35% | 15.23 | -28.12% |
| `A&!B` | Y=1 | 15.83 | 15.83 | 1.125e-06 | 18.8 | -15.79% | 12.03 | -35.98% |
| `A&B` | Y=0 | 26.86 | 20.37 | 6.485 | 2477 | -98.92% | 25.8 | -98.96% |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 1.812 | 1.501 | 2.122 | 1.808 | 2.371 | -23.60% | -23.76% | -25.77% | -21.33% |
| B | 1.981 | 1.879 | 2.083 | 1.98 | 2.387 | -17.02% | -17.03% | -19.94% | -13.87% |

## sky130_fd_sc_hd__nor2_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A&!B` | Y=1 | 32.02 | 32.02 | 1.266e-05 | 38.84 | -17.55% | 30.47 | -21.55% |
| `!A&B` | Y=0 | 15.92 | 10.19 | 5.736 | 1297 | -98.77% | 12.9 | -99.01% |
| `A&!B` | Y=0 | 12.06 | 7.955 | 4.105 | 954.8 | -98.74% | 8.255 | -99.14% |
| `A&B` | Y=0 | 7.713 | 1.357 | 6.356 | 202.6 | -96.19% | 4.184 | -97.93% |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 1.982 | 1.866 | 2.097 | 1.981 | 2.437 | -18.69% | -18.71% | -21.43% | -15.79% |
| B | 1.704 | 1.286 | 2.121 | 1.702 | 2.405 | -29.16% | -29.22% | -33.12% | -24.71% |

## sky130_fd_sc_hd__clkinvlp_2

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `!A` | Y=1 | 4.242 | 4.242 | 2.54e-07 | 5.529 | -23.27% | 1.242 | -77.54% |
| `A` | Y=0 | 1.499 | 0.2948 | 1.204 | 17.4 | -91.39% | 0.4063 | -97.67% |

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

Drawn by gnuplot from `bin/roleak compare -corner tt_100C_1v80` at commit 9b19ee9, the run that wrote this report.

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

Drawn by gnuplot from `bin/roleak compare -corner tt_100C_1v80` at commit 9b19ee9, the run that wrote this report.
