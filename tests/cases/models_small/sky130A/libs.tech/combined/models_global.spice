* Stand-in global parameters
.param sw_polycd = 0.0
