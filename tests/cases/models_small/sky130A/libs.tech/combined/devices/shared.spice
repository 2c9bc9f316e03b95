* Stand-in file that holds two devices
.subckt dev_b d g s b
.model nch_b nmos level=1
m1 d g s b nch_b w=1u l=1u
.ends dev_b

.subckt dev_c d g s b
.model pch_c pmos level=1
m1 d g s b pch_c w=1u l=1u
.ends dev_c
