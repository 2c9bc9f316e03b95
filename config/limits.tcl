# Roleak specification limits
#
# One key and value per line, read as a Tcl dict after comment lines are dropped.
# Powers are in watts, shares in percent.

process_span_pct       10
process_span_sigmas    3
process_parameters     6
lut_levels             {-1 -0.5 0 0.5 1}
kit_median_pct         25
unseen_pct             5
unseen_floor_w         0.5e-12
mc_samples             200
mc_mean_pct            5
mc_sigma_pct           15
check_relative         1e-6
state_rail_pct         10
ci_minutes             60
