# Roleak default run
#
# One key and value per line, read as a Tcl dict after comment lines are dropped.

pdk      sky130A
kit      sky130_fd_sc_hd
corners  {tt_025C_1v80 tt_100C_1v80}
cells    {
    sky130_fd_sc_hd__a2111o_1
    sky130_fd_sc_hd__mux4_2
    sky130_fd_sc_hd__fa_1
    sky130_fd_sc_hd__xnor3_1
    sky130_fd_sc_hd__nor4b_4
    sky130_fd_sc_hd__ebufn_8
    sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__nand2_1
    sky130_fd_sc_hd__nor2_1
    sky130_fd_sc_hd__clkinvlp_2
}

# Seed of the unseen-point draw; ROLEAK_SEED overrides it for a new draw
seed     13

# Seed of the Monte Carlo samples; ROLEAK_MC_SEED overrides it for a new draw
mc_seed  7

# Seed of the lookup table's comparison points and study draws; ROLEAK_TABLE_SEED overrides it
table_seed 11

# Factor from an exact power of 1000 within which the units rule takes a value for a unit error
units_factor 2

# Factor between a shipped state's leakage and its measurement past which the rules report it
measurement_factor 2

# Largest share of a run's ngspice CPU seconds that further solves may take, in percent
further_solves_pct 5
