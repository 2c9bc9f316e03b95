# Process parameters, screening and the response surface

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Process block of the kit
set block [join {
    "*    statistics\{"
    "*       process\{"
    "*          vary sw_polycd                dist=gauss   std=1.5e-9*process_mc_factor"
    "*          vary sw_nsd_pw_cj             dist=gauss   std=2.5*process_mc_factor       percent=yes"
    "*       \}"
    "*    \}"
} \n]

test vary-kit {the kit's process block lists every varied parameter} -body {
    set varied [roleak::params::vary [roleak::read_file [roleak::params::global_path]] kit]
    list [dict size $varied] [dict get $varied sw_polycd] [dict get $varied sw_nsd_pw_cj percent]
} -result {49 {dist gauss sigma 1.5e-9 percent 0} 1}

test vary-small {a small block gives its two parameters} -body {
    dict keys [roleak::params::vary $block test]
} -result {sw_polycd sw_nsd_pw_cj}

test vary-missing {a file without the block is an error} -body {
    roleak::params::vary "* nothing here\n" test
} -returnCodes error -result {test: no process statistics block}

test vary-garbled {a vary line that cannot be read is an error} -body {
    roleak::params::vary [string map {dist=gauss dist=normal} $block] test
} -returnCodes error -result {test:3: cannot read "*          vary sw_polycd                dist=normal   std=1.5e-9*process_mc_factor" in the process statistics block}

test vary-no-end {a block without its end is an error} -body {
    roleak::params::vary [join [lrange [split $block \n] 0 3] \n] test
} -returnCodes error -result {test: the process statistics block has no end}

test vary-empty {an empty block is an error} -body {
    roleak::params::vary "*       process\{\n*       \}\n" test
} -returnCodes error -result {test: the process statistics block holds no vary line}

# Referenced parameters
set parameters [join {
    "* sky130A/libs.tech/combined/continuous/models_global.spice"
    ".param"
    "+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc}"
    "+ sw_func_tox_lv_ratio = {sw_tox_lv/sw_tox_lv_nom}"
    "+ sw_tox_lv_mc = 0"
    "* sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
    ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)"
    ".param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)"
    "* sky130A/libs.tech/combined/continuous/models_fet.spice: sky130_fd_pr__nfet_01v8"
    "+ lint = {1.1932E-8-sw_polycd} cgso = {2.4E-10/sw_func_tox_lv_ratio}"
} \n]

test referenced-through {a parameter reached through a definition is found, one never reached is not} -body {
    set parts [roleak::models::split_models $parameters test]
    set varied [dict create sw_polycd {} sw_tox_lv_mc {} sw_activecd {}]
    roleak::params::referenced [dict get $parts devices] [roleak::params::definitions [dict get $parts params]] $varied
} -result {sw_polycd sw_tox_lv_mc}

test split-missing {a model file without devices is an error} -body {
    roleak::models::split_models [join [lrange [split $parameters \n] 0 7] \n] test
} -returnCodes error -result {test: cannot find both the parameter files and the devices}

test nominal-forms {nominal values are read from both kinds of defining line} -body {
    list [roleak::params::nominal $parameters sw_nsd_pw_cj] [roleak::params::nominal $parameters sw_tox_lv_mc] \
        [roleak::params::nominal $parameters sw_polycd]
} -result {0.00135 0.0 0.0}

test nominal-garbled {a defining line of another form is an error} -body {
    roleak::params::nominal $parameters sw_tox_lv
} -returnCodes error -result {cannot read the nominal value of sw_tox_lv from "{sw_tox_lv_corner+sw_tox_lv_mc}"}

test substitute-line {a point's value replaces the one defining line} -body {
    set text [roleak::models::substitute $parameters {sw_polycd 6.3e-09 sw_tox_lv_mc -4.1e-10}]
    list [lsearch -all -inline [split $text \n] "*sw_polycd =*"] [lsearch -all -inline [split $text \n] "*sw_tox_lv_mc =*"]
} -result {{{.param sw_polycd = 6.3e-09}} {{+ sw_tox_lv_mc = -4.1e-10}}}

test substitute-two {a name with two defining lines is an error} -body {
    roleak::models::substitute "$parameters\n.param sw_polycd = 1" {sw_polycd 0}
} -returnCodes error -result {sw_polycd has 2 defining lines in the run-time parameter files, not one}

test substitute-none {a name without a defining line is an error} -body {
    roleak::models::substitute $parameters {sw_activecd 0}
} -returnCodes error -result {sw_activecd has 0 defining lines in the run-time parameter files, not one}

test substitute-garbled {a value that is not a number is an error} -body {
    roleak::models::substitute $parameters {sw_polycd 6nm}
} -returnCodes error -result {sw_polycd: point value "6nm" is not a number}

# Intended changes and coded points
test intended-kinds {each kind of parameter has its own intended change at a coded 1} -body {
    set step 0.01
    lmap kind {length width oxide junction threshold} {
        lmap value [roleak::params::intended [dict create kind $kind step $step value 0.2] 1 {vth -0.8}] {
            expr {[string is double $value] ? [format %.6g $value] : $value}
        }
    }
} -result {{shift 0.02} {shift -0.02} {ratio 0.909091} {ratio 1.1} {shift 0.08}}

test point-coded {a coded point moves each named parameter by its step from nominal} -body {
    set plan [dict create params [list [dict create name a nominal 1.0 step 0.5] [dict create name b nominal 0.0 step 2.0]]]
    list [roleak::params::point $plan {a -1}] [roleak::params::point $plan {b 0.5}]
} -result {{a 0.5 b 0.0} {a 1.0 b 1.0}}

test point-garbled {a coded value that is not a number is an error} -body {
    roleak::params::point [dict create params [list [dict create name a nominal 1.0 step 0.5]]] {a high}
} -returnCodes error -result {a: coded value "high" is not a number}

# Ranking
test rank-order {parameters rank by effect, largest first, in either input order} -body {
    set effects [list [dict create name b effect 0.5 unchanged 0] [dict create name a effect 1.5 unchanged 0] \
                     [dict create name c effect 0.0 unchanged 1]]
    list [lmap row [roleak::screening::rank $effects 2] {dict get $row name}] \
        [lmap row [roleak::screening::rank [lreverse $effects] 2] {dict get $row name}]
} -result {{a b c} {a b c}}

test rank-ties {equal effects break by name in either input order, and kept unchanged ones are inert} -body {
    set effects [list [dict create name sw_tox effect 0.0 unchanged 1] [dict create name sw_nsd effect 0.0 unchanged 1] \
                     [dict create name sw_psd effect 0.0 unchanged 1] [dict create name sw_x effect 1.0 unchanged 0]]
    foreach order [list $effects [lreverse $effects]] {
        lappend found [lmap row [roleak::screening::rank $order 3] {list [dict get $row name] [dict get $row kept] [dict get $row inert]}]
    }
    set found
} -result {{{sw_x 1 0} {sw_nsd 1 1} {sw_psd 1 1} {sw_tox 0 0}} {{sw_x 1 0} {sw_nsd 1 1} {sw_psd 1 1} {sw_tox 0 0}}}

test rank-short {fewer parameters than the count to keep is an error} -body {
    roleak::screening::rank [list [dict create name a effect 1 unchanged 0]] 6
} -returnCodes error -result {screening: 1 parameters reach the devices, fewer than the 6 to keep}

test effects-unchanged {a state one unit in the last place apart is changed, an equal one is not} -body {
    set plan [dict create params [list [dict create name a] [dict create name b]]]
    set state [dict create when !A power 1.0e-12]
    set next [dict create when !A power [expr {1.0e-12 * (1 + 2.3e-16)}]]
    set records [dict create centre [dict create c [dict create states [list $state]]]]
    foreach label {screen_0_minus screen_0_plus screen_1_minus} {
        dict set records $label c [dict create states [list $state]]
    }
    dict set records screen_1_plus c [dict create states [list $next]]
    lmap row [roleak::screening::effects $plan $records c] {dict get $row unchanged}
} -result {1 0}

# Design and fit
set runs [roleak::rsm::design 6]

test design-runs {the design has 32 factorial, 12 axial and one centre run, with F = ABCDE} -body {
    set products [lmap run [lrange $runs 0 31] {expr {[tcl::mathop::* {*}[lrange $run 0 4]] == [lindex $run 5]}}]
    list [llength $runs] [lsort -unique $products] [lindex $runs 32] [lindex $runs end] \
        [llength [lsort -unique $runs]]
} -result {45 1 {-1 0 0 0 0 0} {0 0 0 0 0 0} 45}

test design-few {a design of one factor is an error} -body {
    roleak::rsm::design 1
} -returnCodes error -result {a composite design needs at least two factors, not 1}

test terms-order {the model has 28 terms in fitting order} -body {
    set terms [roleak::rsm::terms 6]
    list [llength $terms] [lrange $terms 0 7] [lrange $terms 12 14] [lindex $terms end]
} -result {28 {1 x1 x2 x3 x4 x5 x6 x1^2} {x6^2 x1*x2 x1*x3} x5*x6}

# A known surface whose coefficients all differ
set known [lmap index [roleak::rsm::indices 28] {expr {0.01 * $index * ($index % 2 ? 1 : -1)}}]
set values [lmap run $runs {roleak::rsm::predict $known $run}]

test fit-known {a surface that the model holds is recovered} -body {
    set coefficients [roleak::rsm::fit $runs $values {}]
    expr {max(0, [tcl::mathfunc::max {*}[lmap a $coefficients b $known {expr {abs($a - $b)}}]]) < 1e-12}
} -result 1

test fit-inert {every term of an inert factor is exactly zero} -body {
    set coefficients [roleak::rsm::fit $runs $values {5 6}]
    set zero {}
    foreach term [roleak::rsm::terms 6] coefficient $coefficients {
        if {[string match *x5* $term] || [string match *x6* $term]} {
            lappend zero [expr {$coefficient == 0.0}]
        }
    }
    list [llength $zero] [lsort -unique $zero]
} -result {13 1}

test fit-mismatch {runs and responses of different counts are an error} -body {
    roleak::rsm::fit $runs [lrange $values 1 end] {}
} -returnCodes error -result {fit: 45 runs but 44 responses}

# Hand calculation of a main effect
test main-effect {x1's coefficient is the sum of x1 times y over 34, and a doubled or reversed one differs} -body {
    lassign [roleak::rsm::main_effect $runs $values 1] numerator denominator byHand
    set fitted [lindex [roleak::rsm::fit $runs $values {}] 1]
    list $denominator [expr {abs($byHand - $fitted) < 1e-12}] [expr {abs(2 * $byHand - $fitted) > 1e-3}] \
        [expr {abs(-$byHand - $fitted) > 1e-3}] [format %.6g $byHand]
} -result {34.0 1 1 1 -0.02}

test main-effect-centre {a factor that never leaves its centre is an error} -body {
    roleak::rsm::main_effect {{0 1} {0 -1}} {1 2} 1
} -returnCodes error -result {factor 1 never leaves its centre in the design}

# Probe pairs
set nfet sw_vth0_sky130_fd_pr__nfet_01v8_mc
set factorNames [list $nfet sw_activecd sw_polycd sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc sw_nsd_pw_cj sw_psd_nw_cj]

test pairs-planned {the planned pair is probed once when it ranks highest, in either order} -body {
    list [roleak::rsm::pairs [list [dict create name $nfet] [dict create name sw_polycd]] $factorNames] \
        [roleak::rsm::pairs [list [dict create name sw_polycd] [dict create name $nfet]] $factorNames]
} -result [list [list [list $nfet sw_polycd]] [list [list $nfet sw_polycd]]]

test pairs-other {the two ranked highest are probed beside the planned pair when they differ} -body {
    roleak::rsm::pairs [list [dict create name $nfet] [dict create name sw_activecd]] $factorNames
} -result [list [list $nfet sw_polycd] [list $nfet sw_activecd]]

test pairs-not-kept {a pair with a factor that is not kept is left out} -body {
    roleak::rsm::pairs [list [dict create name $nfet] [dict create name sw_activecd]] [lreplace $factorNames 2 2 sw_tox_lv_mc]
} -result [list [list $nfet sw_activecd]]

# Shared sessions of inert factors
test points-shared {runs that differ only in inert factors share a point, simulated with those factors at 0} -body {
    set plan [dict create params [lmap name $factorNames {dict create name $name nominal 0.0 step 1.0}]]
    lassign [roleak::rsm::points $plan $factorNames [roleak::rsm::design 6] {5 6} doe] points labels simulated
    list [dict size $points] [llength $labels] [lsort -unique [lmap run $simulated {lrange $run 4 5}]] \
        [expr {[lindex $labels 0] eq [lindex $labels 16]}] [lrange [lindex $simulated 1] 0 3]
} -result {25 45 {{0 0}} 1 {1 -1 -1 -1}}

# The stages on the six default cells
set defaults [lrange [roleak::setting cells] 0 5]
set folder [kit_build statistics $defaults]
set roleak::report::reports [file join $folder reports]
quietly {roleak::cmd::leakage tt_025C_1v80 $defaults}

test reader-seven {the reader keeps seven parameters for the default cells, and every one reaches} -body {
    set plan [roleak::params::plan tt_025C_1v80 $defaults]
    set reach [roleak::params::reach $plan]
    foreach row $reach {
        puts [format "statistics: reach %s at %s on %s, %s %.6g intended, %.6g found" [dict get $row name] \
                  [dict get $row x] [dict get $row size] [dict get $row quantity] [dict get $row intended] [dict get $row found]]
    }
    list [lsort [lmap param [dict get $plan params] {dict get $param name}]] \
        [lsort -unique [lmap row $reach {dict get $row reaches}]] [dict get $plan unvaried]
} -result {{sw_activecd sw_nsd_pw_cj sw_polycd sw_psd_nw_cj sw_tox_lv_mc sw_vth0_sky130_fd_pr__nfet_01v8_mc sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc} 1 sky130_fd_pr__special_nfet_01v8}

test screening-active {the default cells have four active parameters of the six kept} -body {
    quietly {roleak::cmd::screening tt_025C_1v80 $defaults}
    puts $::quiet_output
    set ranked [dict get [roleak::load_record [roleak::screening_record_path tt_025C_1v80]] ranked]
    set active [lmap row $ranked {expr {[dict get $row kept] && ![dict get $row inert] ? [dict get $row name] : [continue]}}]
    list [llength $active] [llength [lsearch -all -index 1 [lmap row $ranked {list x [dict get $row kept]}] 1]]
} -result {4 6}

# Solver ladder at the hard points
proc hard_point {label} {
    set plan [roleak::params::plan tt_025C_1v80 $::defaults]
    lassign [roleak::rsm::factors tt_025C_1v80] record factors
    set cases [roleak::params::read_points $roleak::hard_points::cases $factors]
    dict create $label [roleak::params::point $plan [dict get $cases $label]]
}

test solver-rescue {nor4b_4 at corner_mmmm fails the first setting and reltol 1e-5 answers it} -body {
    roleak::cost::begin solver tt_025C_1v80
    quietly {lassign [roleak::points::attempt tt_025C_1v80 {sky130_fd_sc_hd__nor4b_4} [hard_point corner_mmmm]] records failures}
    set rows $roleak::cost::rows
    list [dict get $records corner_mmmm sky130_fd_sc_hd__nor4b_4 setting] $failures \
        [dict get $rows default answered] [dict get $rows default failed] \
        [dict get $rows reltol_1e-5 answered] [dict exists $rows abstol_1e-18]
} -result {reltol_1e-5 {} 0 1 1 0}

test solver-gives-up {a ladder of direct Newton alone at 100 iterations gives up within 100 iterations an op and names the point} -setup {
    set kept $roleak::measure::solves
    set direct {itl1 100 gminsteps 0 srcsteps 0}
    set roleak::measure::solves [list $direct [concat $direct {reltol 1e-5 name leakage_direct_reltol}]]
} -body {
    set code [catch {quietly {roleak::points::leakage tt_025C_1v80 {sky130_fd_sc_hd__nor4b_4} [hard_point corner_mmmm]}} message]
    set session [roleak::deck::leakage tt_025C_1v80 sky130_fd_sc_hd__nor4b_4 {*}$direct \
                     point [dict get [hard_point corner_mmmm] corner_mmmm] name leakage_corner_mmmm]
    dict set session check [list roleak::leakage::parse $session]
    set result [lindex [roleak::runner::run_each [list $session]] 0]
    regexp -line {^Total iterations = (\d+)} [roleak::read_file [file join [dict get $result folder] output.txt]] -> iterations
    set ops [expr {2 * [llength [dict get $session states]]}]
    list $code [string match "leakage failed at 1 cell points:\nsky130_fd_sc_hd__nor4b_4 at point corner_mmmm: */leakage_direct_reltol_corner_mmmm.sp: an operating point did not converge*" $message] \
        [dict get $result cached] [expr {$iterations <= 100 * $ops}] [expr {$iterations > 100}]
} -cleanup {
    set roleak::measure::solves $kept
} -result {1 1 1 1 1}

test solver-count {the same point with the deck's own count is answered by the first setting} -body {
    quietly {lassign [roleak::points::attempt tt_025C_1v80 {sky130_fd_sc_hd__ebufn_8} [hard_point seed14_unseen_13]] records failures}
    list [dict get $records seed14_unseen_13 sky130_fd_sc_hd__ebufn_8 setting] $failures
} -result {default {}}

test solver-vntol-rescue {mux4_2 at the two Monte Carlo samples that need vntol 100 uV agrees with the tightest vntol that converges within 1e-3} -body {
    set worst 0.0
    foreach {label vntol} {seed7_mc_103 3e-5 seed8_mc_141 5e-5} {
        set point [dict get [hard_point $label] $label]
        quietly {lassign [roleak::points::attempt tt_025C_1v80 {sky130_fd_sc_hd__mux4_2} [hard_point $label]] records failures}
        set rescued [dict get $records $label sky130_fd_sc_hd__mux4_2]
        set session [roleak::deck::leakage tt_025C_1v80 sky130_fd_sc_hd__mux4_2 vntol $vntol point $point \
                         name leakage_vntol_${vntol}_$label]
        dict set session check [list roleak::leakage::parse $session]
        set result [lindex [roleak::runner::run [list $session]] 0]
        set tight [roleak::leakage::record $session $result]
        set apart 0.0
        foreach a [dict get $rescued states] b [dict get $tight states] {
            set apart [expr {max($apart, abs([dict get $a power] - [dict get $b power]) / [dict get $b power])}]
        }
        set worst [expr {max($worst, $apart)}]
        puts [format "statistics: mux4_2 at %s answered by %s, %.2e from vntol %s" $label \
                  [dict get $rescued setting] $apart $vntol]
        lappend settings [dict get $rescued setting]
    }
    list $settings [expr {$worst <= 1e-3}]
} -result {{vntol_1e-4 vntol_1e-4} 1}

test planted-reach {steps 1.5 times too large in a copy of the plan miss the reach test} -body {
    set plan [roleak::params::plan tt_025C_1v80 $defaults]
    set params [lmap param [dict get $plan params] {
        if {[dict get $param name] in {sw_vth0_sky130_fd_pr__nfet_01v8_mc sw_polycd sw_activecd}} {
            dict set param step [expr {1.5 * [dict get $param step]}]
        }
        set param
    }]
    dict set plan params $params
    lsort -unique [lmap row [roleak::params::reach $plan] {
        expr {[dict get $row reaches] ? [continue] : [dict get $row name]}
    }]
} -result {sw_activecd sw_polycd sw_vth0_sky130_fd_pr__nfet_01v8_mc}

test files-two-builds {a point written after the build folder changes names that build's own device file} -body {
    set first [roleak::models::point_files tt_025C_1v80 {sw_polycd 1e-9}]
    set saved $::env(ROLEAK_BUILD)
    kit_build statistics_second {sky130_fd_sc_hd__mux4_2}
    set second [roleak::models::point_files tt_025C_1v80 {sw_polycd 1e-9}]
    set devices [dict get $second devices.spice]
    set ::env(ROLEAK_BUILD) $saved
    list [string match [file join [roleak::build] *] [dict get $first devices.spice]] \
        [string match */statistics_second/* $devices] [file exists $devices] \
        [regexp {special_nfet_01v8} [roleak::read_file $devices]]
} -result {1 1 1 1}

unset ::env(ROLEAK_BUILD)
cleanupTests
