* Stand-in file that holds two devices
.param shared_tc = 1e-3

.subckt dev_b d g s b
.param inside_only = 1
.model nch_b nmos level=1
m1 d g s b nch_b w=1u l=1u
.ends dev_b

.subckt dev_c d g s b
.model pch_c pmos level=1
m1 d g s b pch_c w=1u l=1u
.ends dev_c
