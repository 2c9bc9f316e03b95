# Path through the listed cells, written as SPICE

# Load the job that roleak wrote
source $env(ROLEAK_PATH_JOB)
read_liberty $liberty
read_verilog $verilog
link_design path

# Constrain the chain, so its one path is timed
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

write_path_spice -path_args {-from path_in -to path_out} -spice_file $spice \
    -lib_subckt_file $subckts -model_file $models -power VPWR -ground VGND -simulator ngspice
puts "roleak-done"
