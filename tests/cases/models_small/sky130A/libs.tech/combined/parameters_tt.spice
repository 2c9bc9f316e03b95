* Stand-in corner parameters
.param sw_vth0_dev_a = 0.0
