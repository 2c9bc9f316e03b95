# Prove a mapped netlist equal to its source

# Load the job that roleak wrote
source $::env(ROLEAK_MAPPING_JOB)

# Keep the source as gold
yosys read_verilog $design
yosys prep -top $top
yosys rename $top gold
yosys design -stash gold

# Read the mapped netlist with the cells' functions from the library
yosys read_liberty $liberty
yosys read_verilog $mapped
yosys prep -top $top -flatten
yosys rename $top gate
yosys design -stash gate

# Miter the two and prove every output equal for every input
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -show-ports miter
puts "roleak-proved"
