# Kit comparison at tt_025C_1v80

Made by `make reports` (`bin/roleak compare -corner tt_025C_1v80`) from commit b8b99e5 and the leakage sessions named in the table.

Each state's error is (measured - shipped) / shipped, taken against the shipped `leakage_power` whose `when` the state satisfies. The kit median of a cell is the median of its absolute state errors. Every figure is measured on the layout netlist, the kit's subckt with each device's junction geometry from the layout, and the kit netlist's figure is given beside it. A cell whose kit median on the layout netlist is at most 25% is merged into the corner's library.

| Cell | States | Kit median | On the kit netlist | Merged | Leakage session |
| --- | ---: | ---: | ---: | --- | --- |
| sky130_fd_sc_hd__a2111o_1 | 32 | 67.90% | 66.95% | no | `5beb48ec08d2` |
| sky130_fd_sc_hd__mux4_2 | 64 | 79.04% | 84.14% | no | `f7de15b7b4d2` |
| sky130_fd_sc_hd__fa_1 | 8 | 28.47% | 28.58% | no | `9211312316e6` |
| sky130_fd_sc_hd__xnor3_1 | 8 | 23.51% | 23.92% | yes | `9e6cbe3763b8` |
| sky130_fd_sc_hd__nor4b_4 | 16 | 74.46% | 71.76% | no | `025e6a2c46fa` |
| sky130_fd_sc_hd__ebufn_8 | 4 | 17.78% | 19.52% | yes | `68fb8592bbed` |
| sky130_fd_sc_hd__inv_1 | 2 | 39.37% | 43.60% | no | `124184e3d6c4` |
| sky130_fd_sc_hd__nand2_1 | 4 | 30.20% | 26.04% | no | `08998cd26a23` |
| sky130_fd_sc_hd__nor2_1 | 4 | 65.90% | 64.87% | no | `b3d877e76768` |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 54.01% | 9.55% | no | `e79f136499ea` |

## Leakage by mechanism

Each state's current is split by mechanism at its operating point, from the BSIM4 currents that ngspice gives for every device in the same session. A current is attributed once, where it leaves the nets that the supplies hold high: an off device's channel, GIDL or GISL, a junction or impact ionisation. The split is void for a state whose parts do not add up to the current that the supplies deliver within 1%, or whose body currents do not match VPB and VNB, and the state is named in its cell's table. The dominant mechanism and device type carry the largest share of the attributed current.

Gate current is not modelled. Every model card of the corner's run-time model file (98 cards) sets igcmod and igbmod to 0, so no gate share is given.

| Dominant device type | States | Share of states | Median absolute error |
| --- | ---: | ---: | ---: |
| nfet_01v8 | 20 | 13.89% | 42.78% |
| pfet_01v8_hvt | 124 | 86.11% | 74.92% |

| Dominant mechanism | States | Share of states |
| --- | ---: | ---: |
| GIDL and GISL | 124 | 86.11% |
| channel current of off devices | 20 | 13.89% |

## sky130_fd_sc_hd__a2111o_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A1&!A2&!B1&!C1&!D1` | X=0 | 3.338 | 0.6384 | 2.7 | 10.55 | -68.37% | 3.448 | -67.33% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&!A2&!B1&!C1&D1` | X=1 | 2.913 | 0.2133 | 2.7 | 1.795 | 62.33% | 2.946 | 64.19% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&!A2&!B1&C1&!D1` | X=1 | 0.3308 | 0.2109 | 0.1199 | 0.914 | -63.81% | 0.3932 | -56.98% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&!B1&C1&D1` | X=1 | 2.906 | 0.2059 | 2.7 | 0.4483 | 548.22% | 2.945 | 556.83% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&!A2&B1&!C1&!D1` | X=1 | 0.3051 | 0.2108 | 0.09431 | 0.8205 | -62.82% | 0.401 | -51.13% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&B1&!C1&D1` | X=1 | 2.906 | 0.2059 | 2.7 | 0.4413 | 558.58% | 2.945 | 567.42% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&!A2&B1&C1&!D1` | X=1 | 0.3271 | 0.2058 | 0.1212 | 0.4435 | -26.25% | 0.3924 | -11.52% | channel current of off devices | nfet_01v8 |
| `!A1&!A2&B1&C1&D1` | X=1 | 2.906 | 0.2054 | 2.7 | 0.4191 | 593.31% | 2.945 | 602.59% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&A2&!B1&!C1&!D1` | X=0 | 3.525 | 0.8257 | 2.7 | 11.01 | -67.99% | 3.612 | -67.20% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&A2&!B1&!C1&D1` | X=1 | 2.913 | 0.2133 | 2.7 | 1.795 | 62.33% | 2.946 | 64.19% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&A2&!B1&C1&!D1` | X=1 | 0.3308 | 0.2109 | 0.1199 | 0.914 | -63.81% | 0.3932 | -56.98% | channel current of off devices | nfet_01v8 |
| `!A1&A2&!B1&C1&D1` | X=1 | 2.906 | 0.2059 | 2.7 | 0.4483 | 548.22% | 2.945 | 556.83% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&A2&B1&!C1&!D1` | X=1 | 0.3051 | 0.2108 | 0.09431 | 0.8205 | -62.82% | 0.401 | -51.12% | channel current of off devices | nfet_01v8 |
| `!A1&A2&B1&!C1&D1` | X=1 | 2.906 | 0.2059 | 2.7 | 0.4413 | 558.58% | 2.945 | 567.42% | GIDL and GISL | pfet_01v8_hvt |
| `!A1&A2&B1&C1&!D1` | X=1 | 0.3271 | 0.2058 | 0.1212 | 0.4435 | -26.25% | 0.3924 | -11.52% | channel current of off devices | nfet_01v8 |
| `!A1&A2&B1&C1&D1` | X=1 | 2.906 | 0.2054 | 2.7 | 0.4191 | 593.31% | 2.945 | 602.59% | GIDL and GISL | pfet_01v8_hvt |
| `A1&!A2&!B1&!C1&!D1` | X=0 | 3.477 | 0.7779 | 2.7 | 10.81 | -67.82% | 3.598 | -66.70% | GIDL and GISL | pfet_01v8_hvt |
| `A1&!A2&!B1&!C1&D1` | X=1 | 2.913 | 0.2133 | 2.7 | 1.795 | 62.33% | 2.946 | 64.19% | GIDL and GISL | pfet_01v8_hvt |
| `A1&!A2&!B1&C1&!D1` | X=1 | 0.3308 | 0.2109 | 0.1199 | 0.914 | -63.81% | 0.3932 | -56.98% | channel current of off devices | nfet_01v8 |
| `A1&!A2&!B1&C1&D1` | X=1 | 2.906 | 0.2059 | 2.7 | 0.4483 | 548.22% | 2.945 | 556.83% | GIDL and GISL | pfet_01v8_hvt |
| `A1&!A2&B1&!C1&!D1` | X=1 | 0.3051 | 0.2108 | 0.09431 | 0.8205 | -62.82% | 0.401 | -51.13% | channel current of off devices | nfet_01v8 |
| `A1&!A2&B1&!C1&D1` | X=1 | 2.906 | 0.2059 | 2.7 | 0.4413 | 558.58% | 2.945 | 567.42% | GIDL and GISL | pfet_01v8_hvt |
| `A1&!A2&B1&C1&!D1` | X=1 | 0.3271 | 0.2058 | 0.1212 | 0.4435 | -26.25% | 0.3924 | -11.52% | channel current of off devices | nfet_01v8 |
| `A1&!A2&B1&C1&D1` | X=1 | 2.906 | 0.2054 | 2.7 | 0.4191 | 593.31% | 2.945 | 602.59% | GIDL and GISL | pfet_01v8_hvt |
| `A1&A2&!B1&!C1&!D1` | X=1 | 0.3593 | 0.2162 | 0.1432 | 2.012 | -82.14% | 0.5014 | -75.09% | channel current of off devices | nfet_01v8 |
| `A1&A2&!B1&!C1&D1` | X=1 | 2.908 | 0.2063 | 2.701 | 0.5702 | 409.95% | 2.946 | 416.61% | GIDL and GISL | pfet_01v8_hvt |
| `A1&A2&!B1&C1&!D1` | X=1 | 0.3281 | 0.2062 | 0.1219 | 0.5442 | -39.72% | 0.3928 | -27.81% | channel current of off devices | nfet_01v8 |
| `A1&A2&!B1&C1&D1` | X=1 | 2.906 | 0.2054 | 2.7 | 0.436 | 566.47% | 2.945 | 575.36% | GIDL and GISL | pfet_01v8_hvt |
| `A1&A2&B1&!C1&!D1` | X=1 | 0.3024 | 0.2062 | 0.09615 | 0.5403 | -44.04% | 0.4005 | -25.88% | channel current of off devices | nfet_01v8 |
| `A1&A2&B1&!C1&D1` | X=1 | 2.906 | 0.2054 | 2.701 | 0.4304 | 575.23% | 2.945 | 584.32% | GIDL and GISL | pfet_01v8_hvt |
| `A1&A2&B1&C1&!D1` | X=1 | 0.327 | 0.2054 | 0.1216 | 0.4352 | -24.87% | 0.3924 | -9.83% | channel current of off devices | nfet_01v8 |
| `A1&A2&B1&C1&D1` | X=1 | 2.906 | 0.2052 | 2.7 | 0.4162 | 598.13% | 2.945 | 607.49% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A1&!A2&!B1&!C1&!D1` | 19.04% | 80.84% | 0.11% | 0.01% | X8, nfet_01v8, W 0.65 um, 6.13% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 1 um, 80.87% of the state, mostly GIDL and GISL |
| `!A1&!A2&!B1&!C1&D1` | 7.27% | 92.63% | 0.09% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.04% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.68% of the state, mostly GIDL and GISL |
| `!A1&!A2&!B1&C1&!D1` | 63.31% | 35.70% | 0.95% | 0.04% | X1, nfet_01v8, W 0.65 um, 62.00% of the state, mostly channel current of off devices | X11, pfet_01v8_hvt, W 1 um, 35.76% of the state, mostly GIDL and GISL |
| `!A1&!A2&!B1&C1&D1` | 7.03% | 92.86% | 0.10% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.91% of the state, mostly GIDL and GISL |
| `!A1&!A2&B1&!C1&!D1` | 68.60% | 30.14% | 1.21% | 0.05% | X1, nfet_01v8, W 0.65 um, 67.22% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 30.23% of the state, mostly GIDL and GISL |
| `!A1&!A2&B1&!C1&D1` | 7.03% | 92.84% | 0.12% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.90% of the state, mostly GIDL and GISL |
| `!A1&!A2&B1&C1&!D1` | 62.48% | 36.39% | 1.08% | 0.04% | X1, nfet_01v8, W 0.65 um, 62.70% of the state, mostly channel current of off devices | X11, pfet_01v8_hvt, W 1 um, 36.52% of the state, mostly GIDL and GISL |
| `!A1&!A2&B1&C1&D1` | 7.02% | 92.87% | 0.11% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.92% of the state, mostly GIDL and GISL |
| `!A1&A2&!B1&!C1&!D1` | 23.33% | 76.54% | 0.11% | 0.02% | X8, nfet_01v8, W 0.65 um, 5.80% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 1 um, 76.58% of the state, mostly GIDL and GISL |
| `!A1&A2&!B1&!C1&D1` | 7.27% | 92.63% | 0.09% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.04% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.68% of the state, mostly GIDL and GISL |
| `!A1&A2&!B1&C1&!D1` | 63.31% | 35.70% | 0.95% | 0.04% | X1, nfet_01v8, W 0.65 um, 62.00% of the state, mostly channel current of off devices | X11, pfet_01v8_hvt, W 1 um, 35.76% of the state, mostly GIDL and GISL |
| `!A1&A2&!B1&C1&D1` | 7.03% | 92.86% | 0.10% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.91% of the state, mostly GIDL and GISL |
| `!A1&A2&B1&!C1&!D1` | 68.60% | 30.14% | 1.21% | 0.05% | X1, nfet_01v8, W 0.65 um, 67.22% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 30.23% of the state, mostly GIDL and GISL |
| `!A1&A2&B1&!C1&D1` | 7.03% | 92.84% | 0.12% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.90% of the state, mostly GIDL and GISL |
| `!A1&A2&B1&C1&!D1` | 62.48% | 36.39% | 1.08% | 0.04% | X1, nfet_01v8, W 0.65 um, 62.70% of the state, mostly channel current of off devices | X11, pfet_01v8_hvt, W 1 um, 36.52% of the state, mostly GIDL and GISL |
| `!A1&A2&B1&C1&D1` | 7.02% | 92.87% | 0.11% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.92% of the state, mostly GIDL and GISL |
| `A1&!A2&!B1&!C1&!D1` | 22.26% | 77.59% | 0.13% | 0.01% | X8, nfet_01v8, W 0.65 um, 5.88% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 1 um, 77.63% of the state, mostly GIDL and GISL |
| `A1&!A2&!B1&!C1&D1` | 7.27% | 92.63% | 0.09% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.04% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.68% of the state, mostly GIDL and GISL |
| `A1&!A2&!B1&C1&!D1` | 63.31% | 35.70% | 0.95% | 0.04% | X1, nfet_01v8, W 0.65 um, 62.00% of the state, mostly channel current of off devices | X11, pfet_01v8_hvt, W 1 um, 35.76% of the state, mostly GIDL and GISL |
| `A1&!A2&!B1&C1&D1` | 7.03% | 92.86% | 0.10% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.91% of the state, mostly GIDL and GISL |
| `A1&!A2&B1&!C1&!D1` | 68.60% | 30.14% | 1.21% | 0.05% | X1, nfet_01v8, W 0.65 um, 67.22% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 30.23% of the state, mostly GIDL and GISL |
| `A1&!A2&B1&!C1&D1` | 7.03% | 92.84% | 0.12% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.90% of the state, mostly GIDL and GISL |
| `A1&!A2&B1&C1&!D1` | 62.48% | 36.39% | 1.08% | 0.04% | X1, nfet_01v8, W 0.65 um, 62.70% of the state, mostly channel current of off devices | X11, pfet_01v8_hvt, W 1 um, 36.52% of the state, mostly GIDL and GISL |
| `A1&!A2&B1&C1&D1` | 7.02% | 92.87% | 0.11% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.92% of the state, mostly GIDL and GISL |
| `A1&A2&!B1&!C1&!D1` | 59.75% | 38.58% | 1.62% | 0.04% | X1, nfet_01v8, W 0.65 um, 57.07% of the state, mostly channel current of off devices | X5, pfet_01v8_hvt, W 1 um, 19.64% of the state, mostly GIDL and GISL |
| `A1&A2&!B1&!C1&D1` | 7.04% | 92.80% | 0.15% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.05% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.85% of the state, mostly GIDL and GISL |
| `A1&A2&!B1&C1&!D1` | 62.39% | 36.20% | 1.37% | 0.04% | X1, nfet_01v8, W 0.65 um, 62.51% of the state, mostly channel current of off devices | X11, pfet_01v8_hvt, W 1 um, 36.31% of the state, mostly GIDL and GISL |
| `A1&A2&!B1&C1&D1` | 7.02% | 92.86% | 0.12% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.91% of the state, mostly GIDL and GISL |
| `A1&A2&B1&!C1&!D1` | 67.71% | 30.65% | 1.59% | 0.05% | X1, nfet_01v8, W 0.65 um, 67.82% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 30.82% of the state, mostly GIDL and GISL |
| `A1&A2&B1&!C1&D1` | 7.02% | 92.85% | 0.13% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.90% of the state, mostly GIDL and GISL |
| `A1&A2&B1&C1&!D1` | 62.36% | 36.41% | 1.18% | 0.04% | X1, nfet_01v8, W 0.65 um, 62.72% of the state, mostly channel current of off devices | X11, pfet_01v8_hvt, W 1 um, 36.54% of the state, mostly GIDL and GISL |
| `A1&A2&B1&C1&D1` | 7.01% | 92.87% | 0.12% | 0.01% | X1, nfet_01v8, W 0.65 um, 7.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 1 um, 92.92% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A1 | 1.802 | 1.448 | 2.018 | 1.797 | 2.412 | -25.28% | -25.48% | -27.88% | -22.48% |
| A2 | 1.823 | 1.811 | 1.976 | 1.818 | 2.289 | -20.37% | -20.57% | -23.47% | -17.00% |
| B1 | 1.806 | 1.291 | 2.021 | 1.792 | 2.41 | -25.04% | -25.66% | -29.52% | -19.96% |
| C1 | 1.655 | 1.286 | 2.025 | 1.637 | 2.375 | -30.34% | -31.06% | -34.58% | -25.44% |
| D1 | 1.436 | 1.292 | 2.056 | 1.433 | 2.347 | -38.83% | -38.93% | -43.91% | -32.74% |

## sky130_fd_sc_hd__mux4_2

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A0&!A1&!A2&!A3&!S0&!S1` | X=0 | 5.622 | 0.2252 | 5.397 | 5.25 | 7.08% | 5.94 | 13.14% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&!A2&!A3&!S0&S1` | X=0 | 8.149 | 0.1806 | 7.969 | 6.511 | 25.16% | 8.467 | 30.04% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&!A2&!A3&S0&!S1` | X=0 | 8.149 | 0.1807 | 7.969 | 6.304 | 29.28% | 8.467 | 34.32% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&!A2&!A3&S0&S1` | X=0 | 10.68 | 0.1361 | 10.54 | 7.564 | 41.15% | 10.99 | 45.35% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&!A2&A3&!S0&!S1` | X=0 | 5.691 | 0.2937 | 5.397 | 5.648 | 0.76% | 5.989 | 6.04% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&!A2&A3&!S0&S1` | X=0 | 8.218 | 0.2491 | 7.969 | 6.909 | 18.95% | 8.516 | 23.27% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&!A2&A3&S0&!S1` | X=0 | 14.98 | 0.2079 | 14.78 | 8.114 | 84.68% | 15.28 | 88.28% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&!A2&A3&S0&S1` | X=1 | 12.51 | 0.5545 | 11.95 | 6.575 | 90.20% | 12.8 | 94.65% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&A2&!A3&!S0&!S1` | X=0 | 12.46 | 0.2524 | 12.2 | 6.999 | 77.99% | 12.75 | 82.18% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&A2&!A3&!S0&S1` | X=1 | 9.979 | 0.599 | 9.38 | 5.46 | 82.75% | 10.27 | 88.12% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&A2&!A3&S0&!S1` | X=0 | 8.218 | 0.2492 | 7.969 | 6.699 | 22.67% | 8.516 | 27.12% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&A2&!A3&S0&S1` | X=0 | 10.75 | 0.2046 | 10.54 | 7.96 | 34.99% | 11.04 | 38.74% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&A2&A3&!S0&!S1` | X=0 | 12.45 | 0.2492 | 12.21 | 6.759 | 84.26% | 12.75 | 88.63% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&A2&A3&!S0&S1` | X=1 | 9.976 | 0.5958 | 9.38 | 5.22 | 91.10% | 10.27 | 96.75% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&A2&A3&S0&!S1` | X=0 | 14.98 | 0.2048 | 14.78 | 7.881 | 90.11% | 15.28 | 93.85% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&!A1&A2&A3&S0&S1` | X=1 | 12.5 | 0.5514 | 11.95 | 6.342 | 97.15% | 12.8 | 101.80% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&!A2&!A3&!S0&!S1` | X=0 | 5.691 | 0.2936 | 5.397 | 5.637 | 0.95% | 5.989 | 6.24% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&!A2&!A3&!S0&S1` | X=0 | 8.218 | 0.249 | 7.969 | 6.898 | 19.13% | 8.516 | 23.46% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&!A2&!A3&S0&!S1` | X=1 | 9.979 | 0.599 | 9.38 | 6.044 | 65.09% | 10.27 | 69.94% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&!A2&!A3&S0&S1` | X=0 | 17.51 | 0.1632 | 17.35 | 10.1 | 73.30% | 17.8 | 76.20% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&!A2&A3&!S0&!S1` | X=0 | 5.759 | 0.3621 | 5.397 | 6.035 | -4.57% | 6.038 | 0.05% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&!A2&A3&!S0&S1` | X=0 | 8.286 | 0.3175 | 7.969 | 7.296 | 13.58% | 8.565 | 17.40% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&!A2&A3&S0&!S1` | X=1 | 16.69 | 0.4981 | 16.19 | 5.326 | 213.29% | 16.95 | 218.32% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&!A2&A3&S0&S1` | X=1 | 19.21 | 0.4535 | 18.76 | 6.587 | 191.70% | 19.48 | 195.76% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&A2&!A3&!S0&!S1` | X=0 | 12.53 | 0.3208 | 12.2 | 7.386 | 69.59% | 12.8 | 73.30% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&A2&!A3&!S0&S1` | X=1 | 10.05 | 0.6674 | 9.38 | 5.847 | 71.83% | 10.32 | 76.51% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&A2&!A3&S0&!S1` | X=1 | 10.05 | 0.6674 | 9.38 | 6.44 | 56.01% | 10.32 | 60.26% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&A2&!A3&S0&S1` | X=0 | 17.58 | 0.2317 | 17.35 | 10.5 | 67.42% | 17.85 | 70.03% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&A2&A3&!S0&!S1` | X=0 | 12.52 | 0.3176 | 12.21 | 7.146 | 75.25% | 12.8 | 79.11% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&A2&A3&!S0&S1` | X=1 | 10.04 | 0.6642 | 9.38 | 5.607 | 79.13% | 10.32 | 84.05% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&A2&A3&S0&!S1` | X=1 | 16.68 | 0.495 | 16.19 | 5.093 | 227.59% | 16.95 | 232.89% | GIDL and GISL | pfet_01v8_hvt |
| `!A0&A1&A2&A3&S0&S1` | X=1 | 19.21 | 0.4504 | 18.76 | 6.353 | 202.36% | 19.48 | 206.61% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&!A2&!A3&!S0&!S1` | X=1 | 7.451 | 0.6435 | 6.808 | 3.977 | 87.38% | 7.745 | 94.75% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&!A2&!A3&!S0&S1` | X=0 | 14.98 | 0.2078 | 14.78 | 8.037 | 86.44% | 15.28 | 90.09% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&!A2&!A3&S0&!S1` | X=0 | 8.218 | 0.2492 | 7.969 | 6.702 | 22.62% | 8.516 | 27.07% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&!A2&!A3&S0&S1` | X=0 | 10.75 | 0.2046 | 10.54 | 7.963 | 34.94% | 11.04 | 38.69% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&!A2&A3&!S0&!S1` | X=1 | 7.52 | 0.712 | 6.808 | 4.374 | 71.92% | 7.794 | 78.17% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&!A2&A3&!S0&S1` | X=0 | 15.05 | 0.2762 | 14.78 | 8.434 | 78.47% | 15.33 | 81.71% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&!A2&A3&S0&!S1` | X=0 | 15.05 | 0.2764 | 14.78 | 8.512 | 76.84% | 15.33 | 80.05% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&!A2&A3&S0&S1` | X=1 | 12.57 | 0.623 | 11.95 | 6.974 | 80.32% | 12.85 | 84.23% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&A2&!A3&!S0&!S1` | X=1 | 14.16 | 0.5427 | 13.62 | 3.196 | 342.96% | 14.43 | 351.36% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&A2&!A3&!S0&S1` | X=1 | 16.69 | 0.4981 | 16.19 | 4.457 | 274.36% | 16.95 | 280.39% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&A2&!A3&S0&!S1` | X=0 | 8.286 | 0.3176 | 7.969 | 7.098 | 16.75% | 8.565 | 20.68% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&A2&!A3&S0&S1` | X=0 | 10.81 | 0.2731 | 10.54 | 8.359 | 29.37% | 11.09 | 32.71% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&A2&A3&!S0&!S1` | X=1 | 14.16 | 0.5394 | 13.62 | 2.956 | 378.82% | 14.43 | 387.97% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&A2&A3&!S0&S1` | X=1 | 16.68 | 0.4949 | 16.19 | 4.217 | 295.59% | 16.95 | 302.01% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&A2&A3&S0&!S1` | X=0 | 15.05 | 0.2733 | 14.78 | 8.279 | 81.79% | 15.33 | 85.11% | GIDL and GISL | pfet_01v8_hvt |
| `A0&!A1&A2&A3&S0&S1` | X=1 | 12.57 | 0.6199 | 11.95 | 6.74 | 86.52% | 12.85 | 90.60% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&!A2&!A3&!S0&!S1` | X=1 | 7.449 | 0.6403 | 6.808 | 3.803 | 95.85% | 7.744 | 103.62% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&!A2&!A3&!S0&S1` | X=0 | 14.98 | 0.2046 | 14.78 | 7.863 | 90.52% | 15.28 | 94.28% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&!A2&!A3&S0&!S1` | X=1 | 9.976 | 0.5958 | 9.38 | 5.824 | 71.30% | 10.27 | 76.37% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&!A2&!A3&S0&S1` | X=0 | 17.51 | 0.1601 | 17.35 | 9.884 | 77.14% | 17.8 | 80.13% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&!A2&A3&!S0&!S1` | X=1 | 7.517 | 0.7088 | 6.808 | 4.201 | 78.95% | 7.793 | 85.51% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&!A2&A3&!S0&S1` | X=0 | 15.05 | 0.273 | 14.78 | 8.261 | 82.18% | 15.33 | 85.52% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&!A2&A3&S0&!S1` | X=1 | 16.68 | 0.495 | 16.19 | 5.105 | 226.78% | 16.95 | 232.07% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&!A2&A3&S0&S1` | X=1 | 19.21 | 0.4504 | 18.76 | 6.366 | 201.77% | 19.48 | 206.01% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&A2&!A3&!S0&!S1` | X=1 | 14.16 | 0.5395 | 13.62 | 3.023 | 368.28% | 14.43 | 377.24% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&A2&!A3&!S0&S1` | X=1 | 16.68 | 0.4949 | 16.19 | 4.284 | 289.45% | 16.95 | 295.76% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&A2&!A3&S0&!S1` | X=1 | 10.04 | 0.6643 | 9.38 | 6.219 | 61.51% | 10.32 | 65.94% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&A2&!A3&S0&S1` | X=0 | 17.58 | 0.2285 | 17.35 | 10.28 | 70.99% | 17.85 | 73.67% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&A2&A3&!S0&!S1` | X=1 | 14.15 | 0.5363 | 13.62 | 2.783 | 408.54% | 14.43 | 418.34% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&A2&A3&!S0&S1` | X=1 | 16.68 | 0.4917 | 16.19 | 4.044 | 312.49% | 16.95 | 319.23% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&A2&A3&S0&!S1` | X=1 | 16.68 | 0.4918 | 16.19 | 4.872 | 242.38% | 16.95 | 247.96% | GIDL and GISL | pfet_01v8_hvt |
| `A0&A1&A2&A3&S0&S1` | X=1 | 19.21 | 0.4472 | 18.76 | 6.133 | 213.20% | 19.48 | 217.63% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A0&!A1&!A2&!A3&!S0&!S1` | 3.87% | 95.99% | 0.14% | 0.00% | X21, nfet_01v8, W 0.42 um, 0.98% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 95.99% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&!A3&!S0&S1` | 2.14% | 97.77% | 0.09% | 0.00% | X19, nfet_01v8, W 0.42 um, 0.68% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 66.23% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&!A3&S0&!S1` | 2.14% | 97.77% | 0.10% | 0.00% | X21, nfet_01v8, W 0.42 um, 0.68% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 66.23% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&!A3&S0&S1` | 1.22% | 98.70% | 0.07% | 0.00% | X11, nfet_01v8, W 0.42 um, 0.39% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 50.55% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&A3&!S0&!S1` | 5.03% | 94.83% | 0.14% | 0.00% | X24, special_nfet_01v8, W 0.36 um, 1.29% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 94.84% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&A3&!S0&S1` | 2.95% | 96.95% | 0.09% | 0.00% | X24, special_nfet_01v8, W 0.36 um, 0.90% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 65.67% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&A3&S0&!S1` | 1.36% | 98.59% | 0.05% | 0.00% | X21, nfet_01v8, W 0.42 um, 0.37% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 36.02% of the state, mostly GIDL and GISL |
| `!A0&!A1&!A2&A3&S0&S1` | 4.40% | 95.53% | 0.07% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 3.26% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 0.42 um, 32.37% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&!A3&!S0&!S1` | 1.99% | 97.95% | 0.06% | 0.00% | X21, nfet_01v8, W 0.42 um, 0.44% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 43.33% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&!A3&!S0&S1` | 5.96% | 93.96% | 0.07% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 4.09% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 0.42 um, 40.56% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&!A3&S0&!S1` | 2.95% | 96.95% | 0.10% | 0.00% | X1, special_nfet_01v8, W 0.36 um, 0.90% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 65.67% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&!A3&S0&S1` | 1.85% | 98.08% | 0.07% | 0.00% | X1, special_nfet_01v8, W 0.36 um, 0.68% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 50.23% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&A3&!S0&!S1` | 1.96% | 97.97% | 0.06% | 0.00% | X21, nfet_01v8, W 0.42 um, 0.44% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 43.34% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&A3&!S0&S1` | 5.93% | 93.99% | 0.08% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 4.09% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 0.42 um, 40.58% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&A3&S0&!S1` | 1.34% | 98.60% | 0.06% | 0.00% | X21, nfet_01v8, W 0.42 um, 0.37% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 36.02% of the state, mostly GIDL and GISL |
| `!A0&!A1&A2&A3&S0&S1` | 4.38% | 95.55% | 0.07% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 3.27% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 0.42 um, 32.37% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&!A3&!S0&!S1` | 5.03% | 94.83% | 0.14% | 0.00% | X27, special_nfet_01v8, W 0.36 um, 1.29% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 94.84% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&!A3&!S0&S1` | 2.95% | 96.95% | 0.09% | 0.00% | X27, special_nfet_01v8, W 0.36 um, 0.90% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 65.68% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&!A3&S0&!S1` | 5.96% | 93.96% | 0.08% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 4.09% of the state, mostly channel current of off devices | X13, pfet_01v8_hvt, W 0.42 um, 40.56% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&!A3&S0&S1` | 0.91% | 99.04% | 0.04% | 0.00% | X26, nfet_01v8, W 0.42 um, 0.31% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 30.82% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&A3&!S0&!S1` | 6.16% | 93.71% | 0.13% | 0.00% | X27, special_nfet_01v8, W 0.36 um, 1.28% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 93.71% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&A3&!S0&S1` | 3.75% | 96.15% | 0.09% | 0.00% | X27, special_nfet_01v8, W 0.36 um, 0.89% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 65.13% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&A3&S0&!S1` | 2.97% | 96.98% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.45% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 31.87% of the state, mostly GIDL and GISL |
| `!A0&A1&!A2&A3&S0&S1` | 2.35% | 97.60% | 0.04% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.12% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 27.68% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&!A3&!S0&!S1` | 2.52% | 97.42% | 0.06% | 0.00% | X27, special_nfet_01v8, W 0.36 um, 0.59% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 43.09% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&!A3&!S0&S1` | 6.60% | 93.32% | 0.07% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 4.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 0.42 um, 40.29% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&!A3&S0&!S1` | 6.60% | 93.32% | 0.08% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 4.06% of the state, mostly channel current of off devices | X13, pfet_01v8_hvt, W 0.42 um, 40.29% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&!A3&S0&S1` | 1.30% | 98.66% | 0.04% | 0.00% | X1, special_nfet_01v8, W 0.36 um, 0.42% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 30.70% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&A3&!S0&!S1` | 2.50% | 97.44% | 0.06% | 0.00% | X27, special_nfet_01v8, W 0.36 um, 0.59% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 43.10% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&A3&!S0&S1` | 6.57% | 93.35% | 0.08% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 4.06% of the state, mostly channel current of off devices | X10, pfet_01v8_hvt, W 0.42 um, 40.30% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&A3&S0&!S1` | 2.96% | 96.99% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.45% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 31.87% of the state, mostly GIDL and GISL |
| `!A0&A1&A2&A3&S0&S1` | 2.34% | 97.62% | 0.04% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.13% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 27.68% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&!A3&!S0&!S1` | 8.56% | 91.33% | 0.10% | 0.01% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 5.48% of the state, mostly channel current of off devices | X20, pfet_01v8_hvt, W 0.42 um, 54.32% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&!A3&!S0&S1` | 1.36% | 98.59% | 0.05% | 0.00% | X19, nfet_01v8, W 0.42 um, 0.37% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 36.02% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&!A3&S0&!S1` | 2.95% | 96.95% | 0.10% | 0.00% | X9, special_nfet_01v8, W 0.36 um, 0.90% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 65.67% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&!A3&S0&S1` | 1.85% | 98.08% | 0.07% | 0.00% | X9, special_nfet_01v8, W 0.36 um, 0.68% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 50.23% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&A3&!S0&!S1` | 9.40% | 90.50% | 0.10% | 0.01% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 5.43% of the state, mostly channel current of off devices | X20, pfet_01v8_hvt, W 0.42 um, 53.83% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&A3&!S0&S1` | 1.81% | 98.14% | 0.05% | 0.00% | X24, special_nfet_01v8, W 0.36 um, 0.49% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 35.86% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&A3&S0&!S1` | 1.81% | 98.14% | 0.05% | 0.00% | X9, special_nfet_01v8, W 0.36 um, 0.49% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 35.85% of the state, mostly GIDL and GISL |
| `A0&!A1&!A2&A3&S0&S1` | 4.92% | 95.01% | 0.06% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 3.25% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 0.42 um, 32.19% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&!A3&!S0&!S1` | 3.81% | 96.14% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.88% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 37.56% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&!A3&!S0&S1` | 2.97% | 96.98% | 0.04% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.45% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 31.87% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&!A3&S0&!S1` | 3.75% | 96.15% | 0.10% | 0.00% | X9, special_nfet_01v8, W 0.36 um, 0.89% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 65.13% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&!A3&S0&S1` | 2.47% | 97.45% | 0.07% | 0.00% | X9, special_nfet_01v8, W 0.36 um, 0.68% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 49.91% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&A3&!S0&!S1` | 3.79% | 96.15% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.88% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 37.56% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&A3&!S0&S1` | 2.95% | 97.00% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.45% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 31.87% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&A3&S0&!S1` | 1.79% | 98.16% | 0.06% | 0.00% | X9, special_nfet_01v8, W 0.36 um, 0.49% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 35.86% of the state, mostly GIDL and GISL |
| `A0&!A1&A2&A3&S0&S1` | 4.90% | 95.03% | 0.07% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 3.25% of the state, mostly channel current of off devices | X7, pfet_01v8_hvt, W 0.42 um, 32.20% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&!A3&!S0&!S1` | 8.52% | 91.36% | 0.11% | 0.01% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 5.48% of the state, mostly channel current of off devices | X20, pfet_01v8_hvt, W 0.42 um, 54.35% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&!A3&!S0&S1` | 1.34% | 98.61% | 0.05% | 0.00% | X19, nfet_01v8, W 0.42 um, 0.37% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 36.03% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&!A3&S0&!S1` | 5.93% | 93.99% | 0.08% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 4.09% of the state, mostly channel current of off devices | X13, pfet_01v8_hvt, W 0.42 um, 40.58% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&!A3&S0&S1` | 0.90% | 99.06% | 0.05% | 0.00% | X26, nfet_01v8, W 0.42 um, 0.31% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 30.83% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&A3&!S0&!S1` | 9.36% | 90.53% | 0.11% | 0.01% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 5.43% of the state, mostly channel current of off devices | X20, pfet_01v8_hvt, W 0.42 um, 53.85% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&A3&!S0&S1` | 1.79% | 98.16% | 0.05% | 0.00% | X24, special_nfet_01v8, W 0.36 um, 0.49% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 35.86% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&A3&S0&!S1` | 2.95% | 96.99% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.45% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 31.87% of the state, mostly GIDL and GISL |
| `A0&A1&!A2&A3&S0&S1` | 2.34% | 97.62% | 0.04% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.13% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 27.68% of the state, mostly GIDL and GISL |
| `A0&A1&A2&!A3&!S0&!S1` | 3.79% | 96.15% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.88% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 37.56% of the state, mostly GIDL and GISL |
| `A0&A1&A2&!A3&!S0&S1` | 2.95% | 97.00% | 0.04% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.45% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 31.87% of the state, mostly GIDL and GISL |
| `A0&A1&A2&!A3&S0&!S1` | 6.57% | 93.35% | 0.08% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 4.06% of the state, mostly channel current of off devices | X13, pfet_01v8_hvt, W 0.42 um, 40.30% of the state, mostly GIDL and GISL |
| `A0&A1&A2&!A3&S0&S1` | 1.28% | 98.67% | 0.05% | 0.00% | X1, special_nfet_01v8, W 0.36 um, 0.42% of the state, mostly channel current of off devices | X2 and 1 more fingers, pfet_01v8_hvt, W 2 um, 30.71% of the state, mostly GIDL and GISL |
| `A0&A1&A2&A3&!S0&!S1` | 3.77% | 96.17% | 0.06% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.88% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 37.57% of the state, mostly GIDL and GISL |
| `A0&A1&A2&A3&!S0&S1` | 2.94% | 97.01% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.45% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 31.88% of the state, mostly GIDL and GISL |
| `A0&A1&A2&A3&S0&!S1` | 2.94% | 97.01% | 0.05% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.45% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 0.54 um, 31.88% of the state, mostly GIDL and GISL |
| `A0&A1&A2&A3&S0&S1` | 2.32% | 97.63% | 0.04% | 0.00% | X4 and 1 more fingers, nfet_01v8, W 1.3 um, 2.13% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 0.54 um, 27.68% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A0 | 1.223 | 1.162 | 1.284 | 1.219 | 1.802 | -32.12% | -32.33% | -34.72% | -29.21% |
| A1 | 1.224 | 1.163 | 1.284 | 1.219 | 1.789 | -31.59% | -31.84% | -34.24% | -28.66% |
| A2 | 1.223 | 1.161 | 1.284 | 1.219 | 1.738 | -29.63% | -29.84% | -31.88% | -27.23% |
| A3 | 1.224 | 1.164 | 1.284 | 1.219 | 1.751 | -30.09% | -30.36% | -32.54% | -27.42% |
| S0 | 2.665 | 1.997 | 3.338 | 2.656 | 5.455 | -51.15% | -51.30% | -54.18% | -47.74% |
| S1 | 2.164 | 1.772 | 2.555 | 2.164 | 3.174 | -31.83% | -31.82% | -34.01% | -29.50% |

## sky130_fd_sc_hd__fa_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!CIN` | COUT=0 SUM=0 | 5.552 | 0.1528 | 5.399 | 12.32 | -54.92% | 5.781 | -53.06% | GIDL and GISL | pfet_01v8_hvt |
| `!A&!B&CIN` | COUT=0 SUM=1 | 11.1 | 0.3081 | 10.8 | 7.118 | 55.99% | 11.28 | 58.42% | GIDL and GISL | pfet_01v8_hvt |
| `!A&B&!CIN` | COUT=0 SUM=1 | 7.209 | 0.317 | 6.892 | 7.318 | -1.48% | 7.377 | 0.81% | GIDL and GISL | pfet_01v8_hvt |
| `!A&B&CIN` | COUT=1 SUM=0 | 11.11 | 0.3172 | 10.79 | 7.363 | 50.93% | 11.29 | 53.30% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B&!CIN` | COUT=0 SUM=1 | 7.195 | 0.3299 | 6.865 | 7.505 | -4.13% | 7.361 | -1.91% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B&CIN` | COUT=1 SUM=0 | 7.209 | 0.317 | 6.892 | 7.367 | -2.14% | 7.377 | 0.14% | GIDL and GISL | pfet_01v8_hvt |
| `A&B&!CIN` | COUT=1 SUM=0 | 7.326 | 0.3299 | 6.996 | 7.796 | -6.02% | 7.476 | -4.10% | GIDL and GISL | pfet_01v8_hvt |
| `A&B&CIN` | COUT=1 SUM=1 | 12.91 | 0.4217 | 12.48 | 1.612 | 700.56% | 13.08 | 711.05% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!CIN` | 2.70% | 97.20% | 0.09% | 0.00% | X11, nfet_01v8, W 0.42 um, 0.72% of the state, mostly channel current of off devices | X25, pfet_01v8_hvt, W 1 um, 48.62% of the state, mostly GIDL and GISL |
| `!A&!B&CIN` | 2.74% | 97.21% | 0.04% | 0.00% | X20, nfet_01v8, W 0.65 um, 1.85% of the state, mostly channel current of off devices | X8, pfet_01v8_hvt, W 0.42 um, 36.46% of the state, mostly GIDL and GISL |
| `!A&B&!CIN` | 4.36% | 95.57% | 0.06% | 0.00% | X20, nfet_01v8, W 0.65 um, 2.84% of the state, mostly channel current of off devices | X19, pfet_01v8_hvt, W 0.42 um, 56.15% of the state, mostly GIDL and GISL |
| `!A&B&CIN` | 2.83% | 97.13% | 0.04% | 0.00% | X24, nfet_01v8, W 0.65 um, 1.84% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 0.42 um, 36.43% of the state, mostly GIDL and GISL |
| `A&!B&!CIN` | 4.56% | 95.38% | 0.06% | 0.00% | X20, nfet_01v8, W 0.65 um, 2.85% of the state, mostly channel current of off devices | X19, pfet_01v8_hvt, W 0.42 um, 56.26% of the state, mostly GIDL and GISL |
| `A&!B&CIN` | 4.36% | 95.57% | 0.06% | 0.00% | X24, nfet_01v8, W 0.65 um, 2.84% of the state, mostly channel current of off devices | X6, pfet_01v8_hvt, W 0.42 um, 56.15% of the state, mostly GIDL and GISL |
| `A&B&!CIN` | 4.47% | 95.46% | 0.07% | 0.00% | X24, nfet_01v8, W 0.65 um, 2.80% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 0.42 um, 55.25% of the state, mostly GIDL and GISL |
| `A&B&CIN` | 3.25% | 96.71% | 0.04% | 0.00% | X20, nfet_01v8, W 0.65 um, 1.59% of the state, mostly channel current of off devices | X8, pfet_01v8_hvt, W 0.42 um, 31.36% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 3.897 | 3.893 | 3.9 | 3.888 | 6.729 | -42.08% | -42.22% | -43.18% | -40.92% |
| B | 3.639 | 3.489 | 3.718 | 3.613 | 6.026 | -39.61% | -40.05% | -41.04% | -38.11% |
| CIN | 2.607 | 2.404 | 2.835 | 2.602 | 4.523 | -42.36% | -42.47% | -43.46% | -41.22% |

## sky130_fd_sc_hd__xnor3_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!C` | X=1 | 11.85 | 1.297 | 10.55 | 8.239 | 43.82% | 12.14 | 47.38% | GIDL and GISL | pfet_01v8_hvt |
| `!A&!B&C` | X=0 | 16.88 | 1.056 | 15.82 | 14.04 | 20.19% | 17.17 | 22.28% | GIDL and GISL | pfet_01v8_hvt |
| `!A&B&!C` | X=0 | 16.69 | 0.7347 | 15.95 | 22.81 | -26.84% | 16.98 | -25.56% | GIDL and GISL | pfet_01v8_hvt |
| `!A&B&C` | X=1 | 16.71 | 0.8856 | 15.82 | 20.04 | -16.61% | 17 | -15.16% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B&!C` | X=0 | 14.35 | 1.102 | 13.25 | 11.2 | 28.20% | 14.64 | 30.80% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B&C` | X=1 | 14.38 | 1.253 | 13.12 | 8.429 | 70.58% | 14.67 | 74.03% | GIDL and GISL | pfet_01v8_hvt |
| `A&B&!C` | X=1 | 14.18 | 0.9308 | 13.25 | 17.19 | -17.49% | 14.47 | -15.79% | GIDL and GISL | pfet_01v8_hvt |
| `A&B&C` | X=0 | 19.21 | 0.6901 | 18.52 | 22.99 | -16.45% | 19.5 | -15.18% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!C` | 10.87% | 89.01% | 0.11% | 0.01% | X16, nfet_01v8, W 0.65 um, 1.73% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 22.78% of the state, mostly GIDL and GISL |
| `!A&!B&C` | 6.21% | 93.70% | 0.08% | 0.00% | X7, nfet_01v8, W 0.65 um, 1.21% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 15.99% of the state, mostly GIDL and GISL |
| `!A&B&!C` | 4.36% | 95.55% | 0.09% | 0.00% | X11, nfet_01v8, W 0.64 um, 1.18% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 16.18% of the state, mostly GIDL and GISL |
| `!A&B&C` | 5.26% | 94.65% | 0.09% | 0.00% | X16, nfet_01v8, W 0.65 um, 1.23% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 16.16% of the state, mostly GIDL and GISL |
| `A&!B&!C` | 7.61% | 92.28% | 0.11% | 0.01% | X7, nfet_01v8, W 0.65 um, 1.43% of the state, mostly channel current of off devices | X4, pfet_01v8_hvt, W 1 um, 18.81% of the state, mostly GIDL and GISL |
| `A&!B&C` | 8.65% | 91.24% | 0.10% | 0.01% | X16, nfet_01v8, W 0.65 um, 1.42% of the state, mostly channel current of off devices | X19, pfet_01v8_hvt, W 1 um, 18.77% of the state, mostly GIDL and GISL |
| `A&B&!C` | 6.50% | 93.40% | 0.10% | 0.00% | X16, nfet_01v8, W 0.65 um, 1.44% of the state, mostly channel current of off devices | X13, pfet_01v8_hvt, W 1 um, 19.03% of the state, mostly GIDL and GISL |
| `A&B&C` | 3.56% | 96.37% | 0.07% | 0.00% | X6, nfet_01v8, W 0.64 um, 1.03% of the state, mostly channel current of off devices | X4, pfet_01v8_hvt, W 1 um, 14.05% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 2.041 | 2.041 | 2.042 | 2.041 | 2.444 | -16.47% | -16.47% | -21.11% | -11.25% |
| B | 4.466 | 4.402 | 4.53 | 4.465 | 5.284 | -15.48% | -15.50% | -17.84% | -12.97% |
| C | 2.609 | 2.012 | 3.206 | 2.609 | 3.48 | -25.03% | -25.02% | -27.51% | -22.38% |

## sky130_fd_sc_hd__nor4b_4

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!C&!D_N` | Y=0 | 11.03 | 0.2378 | 10.79 | 4.341 | 154.14% | 11.12 | 156.16% | GIDL and GISL | pfet_01v8_hvt |
| `!A&!B&!C&D_N` | Y=1 | 5.974 | 3.274 | 2.7 | 18.45 | -67.62% | 6.272 | -66.00% | channel current of off devices | nfet_01v8 |
| `!A&!B&C&!D_N` | Y=0 | 11 | 0.208 | 10.8 | 0.4944 | 2125.93% | 11.11 | 2147.78% | GIDL and GISL | pfet_01v8_hvt |
| `!A&!B&C&D_N` | Y=0 | 3.208 | 0.03156 | 3.176 | 12.17 | -73.65% | 3.41 | -71.99% | GIDL and GISL | pfet_01v8_hvt |
| `!A&B&!C&!D_N` | Y=0 | 11.01 | 0.2079 | 10.8 | 0.4974 | 2112.70% | 11.12 | 2134.82% | GIDL and GISL | pfet_01v8_hvt |
| `!A&B&!C&D_N` | Y=0 | 3.105 | 0.03104 | 3.074 | 12.09 | -74.33% | 3.442 | -71.54% | GIDL and GISL | pfet_01v8_hvt |
| `!A&B&C&!D_N` | Y=0 | 11 | 0.2062 | 10.8 | 0.3598 | 2958.32% | 11.11 | 2988.66% | GIDL and GISL | pfet_01v8_hvt |
| `!A&B&C&D_N` | Y=0 | 3.192 | 0.01133 | 3.181 | 9.806 | -67.44% | 3.407 | -65.25% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B&!C&!D_N` | Y=0 | 11.01 | 0.2077 | 10.8 | 0.4999 | 2102.00% | 11.12 | 2123.89% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B&!C&D_N` | Y=0 | 3.065 | 0.03078 | 3.035 | 12.06 | -74.59% | 3.534 | -70.70% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B&C&!D_N` | Y=0 | 11 | 0.2058 | 10.8 | 0.5285 | 1982.15% | 11.11 | 2002.75% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B&C&D_N` | Y=0 | 3.194 | 0.011 | 3.183 | 9.809 | -67.44% | 3.409 | -65.25% | GIDL and GISL | pfet_01v8_hvt |
| `A&B&!C&!D_N` | Y=0 | 11.01 | 0.2059 | 10.8 | 0.3652 | 2913.44% | 11.12 | 2943.82% | GIDL and GISL | pfet_01v8_hvt |
| `A&B&!C&D_N` | Y=0 | 3.091 | 0.01113 | 3.08 | 9.83 | -68.56% | 3.439 | -65.02% | GIDL and GISL | pfet_01v8_hvt |
| `A&B&C&!D_N` | Y=0 | 11 | 0.2054 | 10.8 | 20.42 | -46.12% | 11.11 | -45.58% | GIDL and GISL | pfet_01v8_hvt |
| `A&B&C&D_N` | Y=0 | 3.192 | 0.009346 | 3.182 | 10.05 | -68.24% | 3.407 | -66.10% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B&!C&!D_N` | 2.14% | 97.84% | 0.02% | 0.00% | X15, nfet_01v8, W 0.65 um, 1.86% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 97.84% of the state, mostly GIDL and GISL |
| `!A&!B&!C&D_N` | 54.67% | 45.17% | 0.13% | 0.04% | X3 and 3 more fingers, nfet_01v8, W 2.6 um, 13.67% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 45.19% of the state, mostly GIDL and GISL |
| `!A&!B&C&!D_N` | 1.88% | 98.08% | 0.04% | 0.00% | X15, nfet_01v8, W 0.65 um, 1.86% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 98.10% of the state, mostly GIDL and GISL |
| `!A&!B&C&D_N` | 0.98% | 98.84% | 0.18% | 0.00% | X13 and 3 more fingers, pfet_01v8_hvt, W 4 um, 0.73% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 84.16% of the state, mostly GIDL and GISL |
| `!A&B&!C&!D_N` | 1.88% | 98.07% | 0.05% | 0.00% | X15, nfet_01v8, W 0.65 um, 1.86% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 98.09% of the state, mostly GIDL and GISL |
| `!A&B&!C&D_N` | 1.00% | 98.76% | 0.24% | 0.00% | X7 and 3 more fingers, pfet_01v8_hvt, W 4 um, 0.73% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 86.95% of the state, mostly GIDL and GISL |
| `!A&B&C&!D_N` | 1.86% | 98.09% | 0.05% | 0.00% | X15, nfet_01v8, W 0.65 um, 1.86% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 98.11% of the state, mostly GIDL and GISL |
| `!A&B&C&D_N` | 0.36% | 99.43% | 0.22% | 0.00% | X17, pfet_01v8_hvt, W 1 um, 0.26% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 84.56% of the state, mostly GIDL and GISL |
| `A&!B&!C&!D_N` | 1.87% | 98.05% | 0.07% | 0.00% | X15, nfet_01v8, W 0.65 um, 1.86% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 98.07% of the state, mostly GIDL and GISL |
| `A&!B&!C&D_N` | 1.00% | 98.63% | 0.36% | 0.00% | X20 and 3 more fingers, pfet_01v8_hvt, W 4 um, 0.74% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 88.07% of the state, mostly GIDL and GISL |
| `A&!B&C&!D_N` | 1.86% | 98.08% | 0.06% | 0.00% | X15, nfet_01v8, W 0.65 um, 1.86% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 98.11% of the state, mostly GIDL and GISL |
| `A&!B&C&D_N` | 0.34% | 99.37% | 0.29% | 0.00% | X17, pfet_01v8_hvt, W 1 um, 0.26% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 84.52% of the state, mostly GIDL and GISL |
| `A&B&!C&!D_N` | 1.86% | 98.08% | 0.06% | 0.00% | X15, nfet_01v8, W 0.65 um, 1.86% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 98.10% of the state, mostly GIDL and GISL |
| `A&B&!C&D_N` | 0.36% | 99.32% | 0.32% | 0.00% | X17, pfet_01v8_hvt, W 1 um, 0.27% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 87.34% of the state, mostly GIDL and GISL |
| `A&B&C&!D_N` | 1.86% | 98.09% | 0.05% | 0.00% | X15, nfet_01v8, W 0.65 um, 1.86% of the state, mostly channel current of off devices | X0 and 3 more fingers, pfet_01v8_hvt, W 4 um, 98.11% of the state, mostly GIDL and GISL |
| `A&B&C&D_N` | 0.29% | 99.46% | 0.25% | 0.00% | X17, pfet_01v8_hvt, W 1 um, 0.26% of the state, mostly channel current of off devices | X17, pfet_01v8_hvt, W 1 um, 84.58% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 7.346 | 7.225 | 8.075 | 7.326 | 8.585 | -14.43% | -14.66% | -18.84% | -9.52% |
| B | 6.955 | 5.146 | 8.085 | 6.874 | 8.479 | -17.98% | -18.93% | -22.97% | -12.25% |
| C | 6.427 | 5.145 | 8.099 | 6.352 | 8.379 | -23.30% | -24.19% | -28.49% | -17.22% |
| D_N | 2.056 | 2.056 | 2.056 | 2.056 | 2.421 | -15.08% | -15.07% | -18.62% | -11.17% |

## sky130_fd_sc_hd__ebufn_8

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!TE_B` | Z=0 | 22.27 | 0.679 | 21.59 | 6.181 | 260.25% | 22.46 | 263.39% | GIDL and GISL | pfet_01v8_hvt |
| `!A&TE_B` | Z=off | 3.466 | 0.4227 | 3.043 | 3.787 | -8.48% | 3.912 | 3.29% | GIDL and GISL | pfet_01v8_hvt |
| `A&!TE_B` | Z=1 | 7.252 | 1.854 | 5.397 | 8.523 | -14.92% | 7.445 | -12.65% | GIDL and GISL | pfet_01v8_hvt |
| `A&TE_B` | Z=off | 8.227 | 0.0639 | 8.163 | 6.819 | 20.64% | 8.619 | 26.39% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!TE_B` | 3.04% | 96.94% | 0.02% | 0.00% | X14 and 1 more fingers, nfet_01v8, W 1.3 um, 1.83% of the state, mostly channel current of off devices | X0 and 7 more fingers, pfet_01v8_hvt, W 8 um, 96.95% of the state, mostly GIDL and GISL |
| `!A&TE_B` | 12.16% | 87.60% | 0.23% | 0.01% | X14 and 1 more fingers, nfet_01v8, W 1.3 um, 11.78% of the state, mostly channel current of off devices | X27, pfet_01v8_hvt, W 1 um, 77.88% of the state, mostly GIDL and GISL |
| `A&!TE_B` | 25.50% | 74.42% | 0.07% | 0.02% | X2 and 7 more fingers, nfet_01v8, W 5.2 um, 22.52% of the state, mostly channel current of off devices | X17 and 1 more fingers, pfet_01v8_hvt, W 2 um, 74.43% of the state, mostly GIDL and GISL |
| `A&TE_B` | 0.78% | 99.11% | 0.12% | 0.00% | X1 and 7 more fingers, pfet_01v8_hvt, W 7.52 um, 0.48% of the state, mostly channel current of off devices | X17 and 1 more fingers, pfet_01v8_hvt, W 2 um, 65.60% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 4.113 | 4.113 | 4.113 | 4.113 | 4.474 | -8.07% | -8.07% | -12.40% | -3.31% |
| TE_B | 9.537 | 9.505 | 9.569 | 9.502 | 10.54 | -9.50% | -9.84% | -17.77% | 0.61% |
| Z | 14.35 | 13.13 | 15.58 | 11.35 | 9.75 | 47.23% | 16.46% |  |  |

## sky130_fd_sc_hd__inv_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A` | Y=1 | 0.2049 | 0.2049 | 1.751e-11 | 0.1958 | 4.63% | 0.2217 | 13.25% | channel current of off devices | nfet_01v8 |
| `A` | Y=0 | 2.708 | 0.008228 | 2.7 | 10.46 | -74.11% | 2.725 | -73.95% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A` | 99.37% | 0.00% | 0.55% | 0.07% | X0, nfet_01v8, W 0.65 um, 100.00% of the state, mostly channel current of off devices | none |
| `A` | 0.30% | 99.65% | 0.04% | 0.00% | X1, pfet_01v8_hvt, W 1 um, 0.30% of the state, mostly channel current of off devices | X1, pfet_01v8_hvt, W 1 um, 99.70% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 2.056 | 2.056 | 2.056 | 2.056 | 2.302 | -10.67% | -10.69% | -13.98% | -7.10% |

## sky130_fd_sc_hd__nand2_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B` | Y=1 | 0.01758 | 0.01758 | 3.46e-13 | 0.03006 | -41.51% | 0.05868 | 95.23% | channel current of off devices | nfet_01v8 |
| `!A&B` | Y=1 | 0.2049 | 0.2049 | 7.17e-12 | 0.2796 | -26.73% | 0.2217 | -20.69% | channel current of off devices | nfet_01v8 |
| `A&!B` | Y=1 | 0.1571 | 0.1571 | 5.497e-12 | 0.2199 | -28.57% | 0.2083 | -5.26% | channel current of off devices | nfet_01v8 |
| `A&B` | Y=0 | 5.414 | 0.01646 | 5.397 | 7.942 | -31.84% | 5.449 | -31.39% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B` | 93.50% | 0.00% | 6.45% | 0.05% | X3, nfet_01v8, W 0.65 um, 100.00% of the state, mostly channel current of off devices | none |
| `!A&B` | 99.37% | 0.00% | 0.55% | 0.07% | X3, nfet_01v8, W 0.65 um, 100.00% of the state, mostly channel current of off devices | none |
| `A&!B` | 98.76% | 0.00% | 1.22% | 0.01% | X2, nfet_01v8, W 0.65 um, 99.03% of the state, mostly channel current of off devices | none |
| `A&B` | 0.30% | 99.69% | 0.01% | 0.00% | X0, pfet_01v8_hvt, W 1 um, 0.15% of the state, mostly channel current of off devices | X0, pfet_01v8_hvt, W 1 um, 49.85% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 1.752 | 1.448 | 2.057 | 1.748 | 2.315 | -24.30% | -24.49% | -26.82% | -21.61% |
| B | 1.914 | 1.814 | 2.015 | 1.913 | 2.324 | -17.63% | -17.69% | -20.56% | -14.42% |

## sky130_fd_sc_hd__nor2_1

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B` | Y=1 | 0.4083 | 0.4083 | 7.952e-11 | 0.5535 | -26.24% | 0.4435 | -19.88% | channel current of off devices | nfet_01v8 |
| `!A&B` | Y=0 | 2.708 | 0.008228 | 2.7 | 4.253 | -36.33% | 2.725 | -35.93% | GIDL and GISL | pfet_01v8_hvt |
| `A&!B` | Y=0 | 0.1255 | 0.005835 | 0.1196 | 2.769 | -95.47% | 0.1715 | -93.81% | GIDL and GISL | pfet_01v8_hvt |
| `A&B` | Y=0 | 2.701 | 0.0008322 | 2.7 | 0.3034 | 790.12% | 2.723 | 797.44% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A&!B` | 99.74% | 0.00% | 0.19% | 0.07% | X1, nfet_01v8, W 0.65 um, 50.00% of the state, mostly channel current of off devices | none |
| `!A&B` | 0.30% | 99.65% | 0.04% | 0.00% | X3, pfet_01v8_hvt, W 1 um, 0.30% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 99.70% of the state, mostly GIDL and GISL |
| `A&!B` | 4.65% | 94.13% | 1.22% | 0.00% | X0, pfet_01v8_hvt, W 1 um, 4.65% of the state, mostly channel current of off devices | X0, pfet_01v8_hvt, W 1 um, 94.26% of the state, mostly GIDL and GISL |
| `A&B` | 0.03% | 99.92% | 0.05% | 0.00% | X0, pfet_01v8_hvt, W 1 um, 0.03% of the state, mostly channel current of off devices | X3, pfet_01v8_hvt, W 1 um, 99.96% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 1.914 | 1.804 | 2.025 | 1.912 | 2.373 | -19.32% | -19.44% | -22.40% | -15.99% |
| B | 1.674 | 1.292 | 2.057 | 1.673 | 2.353 | -28.84% | -28.91% | -33.04% | -24.11% |

## sky130_fd_sc_hd__clkinvlp_2

Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured figure, and the part of any other supply (KAPWR) is in the measured figure only.

| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| `!A` | Y=1 | 0.01167 | 0.01167 | 3.262e-13 | 0.0444 | -73.72% | 0.05127 | 15.48% | channel current of off devices | nfet_01v8 |
| `A` | Y=0 | 0.07615 | 0.0002503 | 0.0759 | 0.1159 | -34.30% | 0.1117 | -3.62% | GIDL and GISL | pfet_01v8_hvt |

Each part is a share of the current that the split attributes. The last columns name the device that carries most of each supply's current, with its parallel fingers taken together, its share of the state and its own main mechanism (none where the supply feeds no current across).

| When | Channel | GIDL and GISL | Junction | Impact ionisation | At VPWR | At VPB |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| `!A` | 90.77% | 0.00% | 9.19% | 0.04% | X0, nfet_01v8, W 0.55 um, 100.00% of the state, mostly channel current of off devices | none |
| `A` | 0.33% | 99.08% | 0.59% | 0.00% | X1 and 1 more fingers, pfet_01v8_hvt, W 2 um, 0.33% of the state, mostly channel current of off devices | X1 and 1 more fingers, pfet_01v8_hvt, W 2 um, 99.67% of the state, mostly GIDL and GISL |

Pin capacitance is in fF. Measured is the mean over the pin's side states, least and greatest are the side states' own figures, all on the layout netlist.

| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A | 4.444 | 4.444 | 4.444 | 4.443 | 4.531 | -1.93% | -1.94% | -8.23% | 5.42% |

## Histograms

Each histogram counts the states whose error against the shipped table falls in each bin, on the layout netlist. A bin holds its lower edge, and the last bin holds every error of +1000% and above. The drawings label the bins by their lower edges.

### By state class

| Error | COUT=0 SUM=0 | COUT=0 SUM=1 | COUT=1 SUM=0 | COUT=1 SUM=1 | X=0 | X=1 | Y=0 | Y=1 | Z=0 | Z=1 | Z=off |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| -100% to -90% | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| -90% to -80% | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| -80% to -70% | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 1 | 0 | 0 | 0 |
| -70% to -60% | 0 | 0 | 0 | 0 | 3 | 6 | 4 | 1 | 0 | 0 | 0 |
| -60% to -50% | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -50% to -40% | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 |
| -40% to -30% | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 0 | 0 | 0 | 0 |
| -30% to -20% | 0 | 0 | 0 | 0 | 1 | 4 | 0 | 3 | 0 | 0 | 0 |
| -20% to -10% | 0 | 0 | 0 | 0 | 1 | 2 | 0 | 0 | 0 | 1 | 0 |
| -10% to 0% | 0 | 2 | 2 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |
| 0% to 10% | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 1 | 0 | 0 | 0 |
| 10% to 20% | 0 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 0 | 0 | 0 |
| 20% to 30% | 0 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 0 | 0 | 1 |
| 30% to 40% | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| 50% to 75% | 0 | 1 | 1 | 0 | 4 | 10 | 0 | 0 | 0 | 0 | 0 |
| 75% to 100% | 0 | 0 | 0 | 0 | 12 | 10 | 0 | 0 | 0 | 0 | 0 |
| 100% to 150% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 150% to 200% | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| 200% to 300% | 0 | 0 | 0 | 0 | 0 | 10 | 0 | 0 | 1 | 0 | 0 |
| 300% to 500% | 0 | 0 | 0 | 0 | 0 | 6 | 0 | 0 | 0 | 0 | 0 |
| 500% to 1000% | 0 | 0 | 0 | 1 | 0 | 12 | 1 | 0 | 0 | 0 | 0 |
| 1000% and above | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 0 | 0 | 0 | 0 |

![By state class](histograms/kit_comparison_tt_025C_1v80_class.png)

Drawn by gnuplot from `bin/roleak compare -corner tt_025C_1v80` at commit b8b99e5, the run that wrote this report.

### By cell

| Error | a2111o_1 | mux4_2 | fa_1 | xnor3_1 | nor4b_4 | ebufn_8 | inv_1 | nand2_1 | nor2_1 | clkinvlp_2 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| -100% to -90% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| -90% to -80% | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -80% to -70% | 0 | 0 | 0 | 0 | 3 | 0 | 1 | 0 | 0 | 1 |
| -70% to -60% | 9 | 0 | 0 | 0 | 5 | 0 | 0 | 0 | 0 | 0 |
| -60% to -50% | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -50% to -40% | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 0 |
| -40% to -30% | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 |
| -30% to -20% | 4 | 0 | 0 | 1 | 0 | 0 | 0 | 2 | 1 | 0 |
| -20% to -10% | 0 | 0 | 0 | 3 | 0 | 1 | 0 | 0 | 0 | 0 |
| -10% to 0% | 0 | 1 | 4 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| 0% to 10% | 0 | 3 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| 10% to 20% | 0 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 20% to 30% | 0 | 5 | 0 | 2 | 0 | 1 | 0 | 0 | 0 | 0 |
| 30% to 40% | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 50% to 75% | 3 | 10 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 75% to 100% | 0 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 100% to 150% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 150% to 200% | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| 200% to 300% | 0 | 10 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| 300% to 500% | 1 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 500% to 1000% | 12 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| 1000% and above | 0 | 0 | 0 | 0 | 6 | 0 | 0 | 0 | 0 | 0 |

![By cell](histograms/kit_comparison_tt_025C_1v80_cell.png)

Drawn by gnuplot from `bin/roleak compare -corner tt_025C_1v80` at commit b8b99e5, the run that wrote this report.

### By dominant device type

| Error | nfet_01v8 | pfet_01v8_hvt |
| --- | ---: | ---: |
| -100% to -90% | 0 | 1 |
| -90% to -80% | 1 | 0 |
| -80% to -70% | 1 | 4 |
| -70% to -60% | 7 | 7 |
| -60% to -50% | 0 | 1 |
| -50% to -40% | 2 | 1 |
| -40% to -30% | 1 | 3 |
| -30% to -20% | 7 | 1 |
| -20% to -10% | 0 | 4 |
| -10% to 0% | 0 | 6 |
| 0% to 10% | 1 | 3 |
| 10% to 20% | 0 | 4 |
| 20% to 30% | 0 | 8 |
| 30% to 40% | 0 | 2 |
| 40% to 50% | 0 | 2 |
| 50% to 75% | 0 | 16 |
| 75% to 100% | 0 | 22 |
| 100% to 150% | 0 | 0 |
| 150% to 200% | 0 | 2 |
| 200% to 300% | 0 | 11 |
| 300% to 500% | 0 | 6 |
| 500% to 1000% | 0 | 14 |
| 1000% and above | 0 | 6 |

![By dominant device type](histograms/kit_comparison_tt_025C_1v80_device.png)

Drawn by gnuplot from `bin/roleak compare -corner tt_025C_1v80` at commit b8b99e5, the run that wrote this report.
