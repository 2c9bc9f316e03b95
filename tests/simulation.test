# Measurements on the kit against reruns, the whole library and hand figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner tt_025C_1v80
set cells [roleak::setting cells]
set folder [kit_build simulation $cells $corner]

# Run a stage's sessions with one solve and require every cell to pass
proc measured {kind cells {solve {}}} {
    set kinds {leakage roleak::leakage::kind capacitance roleak::capacitance::kind ac_capacitance roleak::capacitance::ac_kind}
    set found {}
    foreach entry [roleak::measure::run [[dict get $kinds $kind]] $::corner [roleak::measure::items $cells {}] $solve] {
        if {[dict get $entry failed]} {
            return -code error [dict get $entry record]
        }
        dict set found [dict get $entry cell] $entry
    }
    return $found
}

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

puts "simulation: nominal leakage of [llength $cells] cells at $corner"
set nominal [measured leakage $cells]

# gmin: the state with the least leakage is the one that gmin moves most
proc gmin_worst {nominal} {
    set worst 0.0
    foreach cell $::cells {
        set states [dict get $nominal $cell record states]
        set least [lindex [lsort -real -index 1 [lmap state $states {
            list [dict get $state index] [dict get $state power]
        }]] 0]
        set state [lsearch -inline -index 1 [lmap state [dict get $nominal $cell session states] {
            list $state [dict get $state index]
        }] [lindex $least 0]]
        set rerun [measured leakage [list $cell] \
                       [list gmin 1e-21 name leakage_gmin states [list [lindex $state 0]]]]
        set power [dict get [lindex [dict get $rerun $cell record states] 0] power]
        set difference [relative $power [lindex $least 1]]
        set worst [expr {max($worst, $difference)}]
        puts [format "simulation: %s %s state %s, %.6e W at 1e-18 and %.6e W at 1e-21, %.2e apart" \
                  $::corner $cell [dict get [lindex $state 0] when] [lindex $least 1] $power $difference]
    }
    return $worst
}

# vntol: every state against ngspice's default of 1 uV with the direct Newton
# given the 50,000 iterations that it then needs
proc vntol_worst {nominal} {
    set tight [measured leakage $::cells {vntol 1e-6 itl1 50000 name leakage_vntol}]
    set worst 0.0
    foreach cell $::cells {
        set cellWorst 0.0
        foreach a [dict get $nominal $cell record states] b [dict get $tight $cell record states] {
            set cellWorst [expr {max($cellWorst, [relative [dict get $a power] [dict get $b power]])}]
        }
        set worst [expr {max($worst, $cellWorst)}]
        puts [format "simulation: %s %s %d states, %.2e apart at vntol 10 uV and 1 uV" $::corner $cell \
                  [llength [dict get $nominal $cell record states]] $cellWorst]
    }
    return $worst
}

# The run-time model file against the kit's whole library
proc identity_worst {nominal} {
    set kit [measured leakage $::cells {models kit name leakage_kit}]
    set worst 0.0
    foreach cell $::cells {
        set ours [dict get $nominal $cell]
        set theirs [dict get $kit $cell]
        set cellWorst 0.0
        foreach a [dict get $ours record states] b [dict get $theirs record states] {
            set cellWorst [expr {max($cellWorst, [relative [dict get $a power] [dict get $b power]])}]
        }
        set worst [expr {max($worst, $cellWorst)}]
        puts [format "simulation: %s %s %d states, %.2e apart, session %.2f s with run-time models, %.2f s with the library" \
                  $::corner $cell [llength [dict get $ours record states]] $cellWorst \
                  [dict get $ours result seconds] [dict get $theirs result seconds]]
    }
    return $worst
}

test gmin-1e-21 {one state of every cell agrees within 1e-3 at gmin 1e-21} -body {
    expr {[gmin_worst $nominal] <= 1e-3}
} -result 1

test vntol-1e-6 {every state of every cell agrees within 1e-3 at vntol 1 uV} -body {
    expr {[vntol_worst $nominal] <= 1e-3}
} -result 1

test identity {every state with the run-time models equals the whole library within 1e-9} -body {
    expr {[identity_worst $nominal] <= 1e-9}
} -result 1

# Hand calculation: the power of one state from the currents that ngspice printed
test hand-power {one state's power is VPWR times I(VPWR) plus VPB times I(VPB) as printed} -body {
    set cell sky130_fd_sc_hd__ebufn_8
    set output [dict get $nominal $cell result output]
    regexp {roleak-power 0\n(?:[^\n]*\n)*?i\(vvpwr\) = (\S+)\ni\(vvpb\) = (\S+)\n} $output -> vpwr vpb
    set hand [expr {1.8 * -$vpwr + 1.8 * -$vpb}]
    set record [dict get [lindex [dict get $nominal $cell record states] 0] power]
    puts [format "simulation: %s state 0, 1.8 V x %.6e A + 1.8 V x %.6e A = %.6e W, record %.6e W" \
              $cell [expr {-$vpwr}] [expr {-$vpb}] $hand $record]
    expr {$hand > 0 && [relative $record $hand] <= 1e-9}
} -result 1

# Second simulation: one input's capacitance from AC runs across the swing
test ac-input {ebufn_8 A with TE_B at 0 from AC runs agrees with the transient within 10%} -body {
    set cell sky130_fd_sc_hd__ebufn_8
    set side {TE_B 0}
    set transient [dict get [measured capacitance [list $cell]] $cell record]
    set sample [lsearch -inline -index 1 [lmap sample [dict get $transient pins A samples] {
        list $sample [dict get $sample side]
    }] $side]
    set charge [expr {([dict get [lindex $sample 0] rise] + [dict get [lindex $sample 0] fall]) / 2.0}]
    set ac [dict get [measured ac_capacitance [list $cell] [list A $side]] $cell record capacitance]
    puts [format "simulation: %s A side %s, %.4g fF by AC over 19 biases, %.4g fF by charge over swing, %.1f%% apart" \
              $cell $side [expr {$ac * 1e15}] [expr {$charge * 1e15}] [expr {100 * [relative $ac $charge]}]]
    expr {[relative $ac $charge] <= 0.10}
} -result 1

# Second simulation: the three-state output's capacitance with its driver off
test ac-z-off {ebufn_8 Z with its driver off from AC runs agrees with the transient within 10%} -body {
    set cell sky130_fd_sc_hd__ebufn_8
    set side {A 1 TE_B 1}
    set transient [dict get [measured capacitance [list $cell]] $cell record]
    set sample [lsearch -inline -index 1 [lmap sample [dict get $transient pins Z samples] {
        list $sample [dict get $sample side]
    }] $side]
    set charge [expr {([dict get [lindex $sample 0] rise] + [dict get [lindex $sample 0] fall]) / 2.0}]
    set ac [dict get [measured ac_capacitance [list $cell] [list Z $side name ac_capacitance_z]] \
                $cell record capacitance]
    puts [format "simulation: %s Z side %s, %.4g fF by AC over 19 biases, %.4g fF by charge over swing, %.1f%% apart" \
              $cell $side [expr {$ac * 1e15}] [expr {$charge * 1e15}] [expr {100 * [relative $ac $charge]}]]
    expr {[relative $ac $charge] <= 0.10}
} -result 1

# fa_1 in state !A&!B&!CIN: the fallback point that the current sum must refuse
test fa1-converged {fa_1 state !A&!B&!CIN converges and its supply currents cancel} -body {
    set state [lindex [dict get $nominal sky130_fd_sc_hd__fa_1 record states] 0]
    set currents [dict values [dict get $state currents]]
    set share [expr {abs([tcl::mathop::+ {*}$currents]) / [tcl::mathfunc::max {*}[lmap current $currents {expr {abs($current)}}]]}]
    puts [format "simulation: sky130_fd_sc_hd__fa_1 state %s, supply currents cancel to %.2g of the largest" \
              [dict get $state when] $share]
    list [dict get $state when] [expr {$share <= 1e-3}]
} -result {!A&!B&!CIN 1}

test fa1-fallback {the point from ngspice's transient fallback fails the current sum} -body {
    set cell sky130_fd_sc_hd__fa_1
    set state [lindex [roleak::logic::states [roleak::view $corner $cell]] 0]
    set session [roleak::deck::leakage $corner $cell states [list $state] name leakage_fallback]
    set output [roleak::read_file [file join $cases fa_1_fallback output.txt]]
    roleak::leakage::record $session [dict create output $output key recorded folder recorded seconds 0]
} -returnCodes error -match glob -result {sky130_fd_sc_hd__fa_1 state 0 (!A&!B&!CIN) in *: supply currents sum to 1.83*e-07 A, more than 0.001 of the largest (1.71*e-07 A)}

# The same two at the second corner, in the same scratch build
set corner tt_100C_1v80
quietly {
    roleak::cmd::views $corner $cells
    roleak::cmd::models $corner $cells
}
puts "simulation: nominal leakage of [llength $cells] cells at $corner"
set nominal [measured leakage $cells]

test gmin-1e-21-tt_100C {one state of every cell agrees within 1e-3 at gmin 1e-21 at tt_100C_1v80} -body {
    expr {[gmin_worst $nominal] <= 1e-3}
} -result 1

test identity-tt_100C {every state with the run-time models equals the whole library within 1e-9 at tt_100C_1v80} -body {
    expr {[identity_worst $nominal] <= 1e-9}
} -result 1

cleanupTests
