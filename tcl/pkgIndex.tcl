package ifneeded roleak 0.1 [list source [file join $dir roleak.tcl]]
