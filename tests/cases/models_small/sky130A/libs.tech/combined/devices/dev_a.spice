* Stand-in device with a file of its own
.subckt dev_a d g s b
.model nch nmos level=1
m1 d g s b nch w=1u l=1u
.ends dev_a
