# Error histograms

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Bins
test bin-edges {an error on an edge falls in the bin above it, and one just under it in the bin below} -body {
    list [roleak::histogram::bin_of -90] [roleak::histogram::bin_of -90.000001] \
        [roleak::histogram::bin_of 0] [roleak::histogram::bin_of -0.000001] \
        [roleak::histogram::bin_of 75] [roleak::histogram::bin_of 74.999999]
} -result {1 0 10 9 16 15}

test bin-open-end {errors of +1000% and above share the last bin, and one just under it does not} -body {
    set last [expr {[llength [roleak::histogram::bins]] - 1}]
    list [expr {[roleak::histogram::bin_of 1000] == $last}] [expr {[roleak::histogram::bin_of 2958.3] == $last}] \
        [expr {[roleak::histogram::bin_of 999.99] == $last - 1}]
} -result {1 1 1}

test bin-floor {an error of -100% means a measured figure of zero and fails} -body {
    roleak::histogram::bin_of -100
} -returnCodes error -result {histogram: error -100% is at or below -100%, so a measured figure is not positive}

test bin-just-above-floor {an error just above -100% lands in the first bin} -body {
    roleak::histogram::bin_of -99.999999
} -result 0

test bin-garbled {an error that is not a number fails} -body {
    roleak::histogram::bin_of 12%
} -returnCodes error -result {histogram: error "12%" is not a number}

test bin-labels {the first and last bins are labelled by their edges} -body {
    set bins [roleak::histogram::bins]
    list [roleak::histogram::label [lindex $bins 0]] [roleak::histogram::label [lindex $bins end]]
} -result {{-100% to -90%} {1000% and above}}

# Counts and groups
proc split_of {type} {
    if {$type eq "void"} {
        return {status void reason "the attributed currents do not add up"}
    }
    dict create status ok dominant [dict create mechanism gidl type sky130_fd_pr__$type]
}
set results [list \
    [dict create cell sky130_fd_sc_hd__b states [list \
        [dict create class Y=1 error 0.25 mechanism [split_of pfet_01v8_hvt]] \
        [dict create class Y=0 error -0.95 mechanism [split_of nfet_01v8]]]] \
    [dict create cell sky130_fd_sc_hd__a states [list \
        [dict create class Y=0 error 12.0 mechanism [split_of pfet_01v8_hvt]] \
        [dict create class X=1 error 0.05 mechanism [split_of void]]]]]

test count-groups {each group counts its own errors} -body {
    set counts [roleak::histogram::count {a {-95 25 25} b {1200}}]
    list [lindex [dict get $counts a] 0] [lindex [dict get $counts a] 12] \
        [lindex [dict get $counts b] end] [tcl::mathop::+ {*}[dict get $counts b]]
} -result {1 2 1 1}

test count-none {counting no group fails} -body {
    roleak::histogram::count {}
} -returnCodes error -result {histogram: no group to count}

test groups-by-class {classes are sorted and gather the errors of every cell in percent} -body {
    roleak::histogram::groups $results class
} -result {X=1 5.0 Y=0 {-95.0 1200.0} Y=1 25.0}

test groups-by-cell {cells keep the order of the results} -body {
    dict keys [roleak::histogram::groups $results cell]
} -result {sky130_fd_sc_hd__b sky130_fd_sc_hd__a}

test groups-by-device {dominant device types are sorted, and a void split is a group of its own} -body {
    roleak::histogram::groups $results device
} -result {nfet_01v8 -95.0 pfet_01v8_hvt {25.0 1200.0} void 5.0}

test groups-unknown {grouping by anything else fails} -body {
    roleak::histogram::groups $results pin
} -returnCodes error -result {histogram: cannot group by pin}

test table-rows {the table has a row a bin and a column a group} -body {
    set lines [roleak::histogram::table [roleak::histogram::count {sky130_fd_sc_hd__a {5 1500}}] {sky130_fd_sc_hd__ ""}]
    list [lindex $lines 0] [llength $lines] [lindex $lines 12] [lindex $lines end]
} -result {{| Error | a |} 25 {| 0% to 10% | 1 |} {| 1000% and above | 1 |}}

# Drawing
test draw-png {gnuplot draws one panel a group into a PNG file} -body {
    set folder [scratch histogram]
    set png [roleak::histogram::draw [roleak::histogram::count {Y=0 {-50 20} Y=1 {300}}] \
        [file join $folder out.png] "test panels" [file join $folder work]]
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    list [file size $png] [string range $magic 1 3]
} -match glob -result {* PNG}

test draw-no-gnuplot {drawing without gnuplot on PATH fails} -setup {
    set savedPath $::env(PATH)
    set ::env(PATH) [scratch histogram_nopath]
    array unset ::auto_execs
} -body {
    roleak::histogram::draw [roleak::histogram::count {Y=0 {5}}] [file join [scratch histogram_nogp] out.png] \
        "test" [file join [scratch histogram_nogp_work] work]
} -cleanup {
    set ::env(PATH) $savedPath
    array unset ::auto_execs
} -returnCodes error -result {gnuplot is not on PATH, so the histograms cannot be drawn}

test section-images {the report section names the run under each drawing} -body {
    set folder [scratch histogram_section]
    set lines [roleak::histogram::section $results tt_025C_1v80 $folder "a test run"]
    list [llength [lsearch -all $lines {Drawn by gnuplot from a test run.}]] \
        [file exists [file join $folder histograms kit_comparison_tt_025C_1v80_class.png]] \
        [file exists [file join $folder histograms kit_comparison_tt_025C_1v80_cell.png]] \
        [file exists [file join $folder histograms kit_comparison_tt_025C_1v80_device.png]]
} -result {3 1 1 1}

cleanupTests
