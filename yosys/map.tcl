# Map a small design to a written library

# Load the job that roleak wrote
source $::env(ROLEAK_MAPPING_JOB)

yosys read_verilog $design
yosys synth -top $top -flatten

# Map with ABC's classic mapper. Yosys's default script for -liberty ends in
# &nf, which stops without output (ABC status B) on a library whose only
# gates are an inverter, a NAND2 and a NOR2, and does so on the shipped cells
# of those names as well.
yosys abc -liberty $liberty -script "+strash;dc2;map;topo"
yosys opt_clean
yosys tee -o $statistics stat
yosys write_verilog -noattr $mapped
puts "roleak-done"
