# Mapping at tt_100C_1v80

Made by `make mapping` (`bin/roleak mapping -corner tt_100C_1v80`) from commit b8b99e5.

ABC cannot map to the merged library, because it lacks an inverter and three distinct gate functions. Each design is mapped to the candidate library of the listed cells instead, and the merged-library mapping stays on the pending list.

Library: `candidates.lib`

Each design is mapped with `abc -liberty` and its netlist is proved equal to the source by a SAT miter over every input.

| Design | Cells | By type | Proof |
| --- | ---: | --- | --- |
| adder4 | 43 | 14 inv_1, 9 nand2_1, 19 nor2_1, 1 xnor3_1 | equal |
| mux4 | 11 | 2 inv_1, 5 nand2_1, 4 nor2_1 | equal |
