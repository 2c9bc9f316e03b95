* Stand-in combined library for the run-time model tests

.lib tt
.param mc_mm_switch=0
.param mc_pr_switch=0
.include "parameters_tt.spice"
.include "models_global.spice"
.include "devices/all.spice"
.endl tt

.lib ss
.param mc_mm_switch=0
.include "parameters_ss.spice"
.endl ss
