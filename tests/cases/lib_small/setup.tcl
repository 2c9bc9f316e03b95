# Scratch build for the Liberty stage tests

set lib_small [file join $cases lib_small]
set lib_corner tt_025C_1v80
set lib_cells {sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__nand2_1}

# Copy the hand-made records into a scratch build and point the kit at the stand-in
proc lib_small_build {name} {
    set folder [scratch $name]
    foreach part {views meas} {
        file copy [file join $::lib_small $part] [file join $folder $part]
    }
    set ::env(ROLEAK_BUILD) $folder
    set ::env(PDK_ROOT) [file join $::lib_small kit]
    set shipped [roleak::liberty::shipped_path $::lib_corner]
    roleak::save_record [file join $folder views $::lib_corner header.dict] [dict create \
        library sky130_fd_sc_hd__tt_025C_1v80 text [roleak::liberty::header_of $shipped] \
        units {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW current_unit 1mA
               pulling_resistance_unit 1kohm capacitive_load_unit {1.0 pf}} \
        leakage_scale 1e-9 capacitance_scale 1e-12]
    set ::roleak::report::reports [file join $folder reports]
    return $folder
}

# Run a command quietly, keeping what it prints
proc lib_quiet {script} {
    try {
        uplevel 1 [list quietly $script]
    } finally {
        set ::lib_output $::quiet_output
    }
}

# Rewrite one field of a record in the scratch build
proc lib_edit {path script} {
    set record [roleak::load_record $path]
    set record [apply [list record $script] $record]
    roleak::save_record $path $record
}

# Reason printed for a refused cell, or empty
proc lib_refusal {cell} {
    if {[regexp -line "refused [string map {. \\.} $cell]: (.*)$" $::lib_output -> reason]} {
        return $reason
    }
    return ""
}
