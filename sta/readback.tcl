# Leakage read-back of one cell

# Load the job that roleak wrote
source $env(ROLEAK_READBACK_JOB)
read_liberty $liberty
read_verilog $verilog
link_design top

# Report the instance's power in each state
foreach {index vector} $states {
    foreach {pin level} $vector {
        if {$level} {
            set_logic_one [get_ports $pin]
        } else {
            set_logic_zero [get_ports $pin]
        }
    }
    puts "roleak-state $index"
    report_power -instances [get_cells $instance] -digits 10
}
puts "roleak-done"
