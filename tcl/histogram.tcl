# Error histograms of the kit comparison

namespace eval roleak::histogram {
    # Lower edges of the bins of the state error in percent. The steps widen
    # past +50%, because the shipped tables and the models part by up to a
    # factor of 30 in some states, and the last bin is open.
    variable edges {-100 -90 -80 -70 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 75 100 150 200 300 500 1000}
}

proc roleak::histogram::bins {} {
    variable edges
    set bins {}
    foreach from $edges to [lrange $edges 1 end] {
        lappend bins [list $from $to]
    }
    return $bins
}

proc roleak::histogram::label {bin} {
    lassign $bin from to
    if {$to eq ""} {
        return "$from% and above"
    }
    return "$from% to $to%"
}

# Find the bin of an error in percent; each bin holds its lower edge
proc roleak::histogram::bin_of {percent} {
    variable edges
    if {![string is double -strict $percent]} {
        roleak::fail "histogram: error \"$percent\" is not a number"
    }
    if {$percent <= [lindex $edges 0]} {
        roleak::fail "histogram: error $percent% is at or below [lindex $edges 0]%,\
            so a measured figure is not positive"
    }
    set index 0
    foreach edge $edges {
        if {$percent < $edge} {
            break
        }
        set found $index
        incr index
    }
    return $found
}

# Count the errors of each group; groups is a dict of name and error list (percent)
proc roleak::histogram::count {groups} {
    if {![dict size $groups]} {
        roleak::fail "histogram: no group to count"
    }
    set size [llength [bins]]
    set counts [dict create]
    dict for {name errors} $groups {
        set row [lrepeat $size 0]
        foreach error $errors {
            set index [bin_of $error]
            lset row $index [expr {[lindex $row $index] + 1}]
        }
        dict set counts $name $row
    }
    return $counts
}

# Group the states of comparison results by class, by cell or by dominant device type
proc roleak::histogram::groups {results by} {
    set groups [dict create]
    foreach result $results {
        foreach row [dict get $result states] {
            switch -- $by {
                cell { set name [dict get $result cell] }
                class { set name [dict get $row class] }
                device { set name [lindex [roleak::mechanism::dominant $row] 1] }
                default { roleak::fail "histogram: cannot group by $by" }
            }
            dict lappend groups $name [expr {100.0 * [dict get $row error]}]
        }
    }
    if {$by ne "cell"} {
        set groups [dict create {*}[concat {*}[lsort -index 0 [lmap {key value} $groups {list $key $value}]]]]
    }
    return $groups
}

# Write the counts as a markdown table, one column a group
proc roleak::histogram::table {counts {short {}}} {
    set names [dict keys $counts]
    set heads [lmap name $names {string map [list {*}$short] $name}]
    set lines [list "| Error | [join $heads { | }] |" "| --- |[string repeat { ---: |} [llength $names]]"]
    set index 0
    foreach bin [bins] {
        set cells [lmap name $names {lindex [dict get $counts $name] $index}]
        lappend lines "| [label $bin] | [join $cells { | }] |"
        incr index
    }
    return $lines
}

# Draw one panel a group with gnuplot into a PNG file
proc roleak::histogram::draw {counts png title work} {
    variable edges
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        roleak::fail "gnuplot is not on PATH, so the histograms cannot be drawn"
    }
    file mkdir $work
    set stem [file rootname [file tail $png]]
    set data [file join $work $stem.dat]
    set blocks {}
    dict for {name row} $counts {
        set lines [list "# $name"]
        set index 0
        foreach value $row {
            lappend lines "$index $value"
            incr index
        }
        lappend blocks [join $lines \n]
    }
    roleak::write_file $data "[join $blocks \n\n\n]\n"

    # Lay the panels out about square
    set panels [dict size $counts]
    set columns [expr {int(ceil(sqrt($panels)))}]
    set rows [expr {int(ceil($panels / double($columns)))}]
    set lines [list "set terminal pngcairo size [expr {320 * $columns}],[expr {240 * $rows + 60}] font \"sans,9\" noenhanced" \
        "set output \"[file normalize $png]\"" "set style fill solid 0.6 border -1" \
        "set boxwidth 0.9" "set xrange \[-0.5:[expr {[llength $edges] - 0.5}]\]" "set yrange \[0:*\]" \
        "set xtics ([Tics]) rotate by 90 right nomirror font \",7\"" \
        "set ytics nomirror" "set xlabel \"error (%)\"" "set ylabel \"states\"" \
        "set multiplot layout $rows,$columns title \"[string map {\" '} $title]\""]
    set index 0
    foreach name [dict keys $counts] {
        set most [tcl::mathfunc::max 1 {*}[dict get $counts $name]]
        lappend lines "set title \"[string map {\" '} $name]\"" \
            "set ytics [expr {max(1, int(ceil($most / 5.0)))}] nomirror" \
            "plot \"[file normalize $data]\" index $index using 1:2 with boxes notitle lc rgb \"#4a7ab5\""
        incr index
    }
    lappend lines "unset multiplot"
    set script [roleak::write_file [file join $work $stem.gp] [join $lines \n]\n]
    file mkdir [file dirname $png]
    if {[catch {exec {*}$gnuplot $script 2>@1} message]} {
        roleak::fail "gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        roleak::fail "gnuplot wrote no $png"
    }
    return $png
}

# Label every other bin on the x axis by its lower edge
proc roleak::histogram::Tics {} {
    variable edges
    set tics {}
    set index 0
    foreach edge $edges {
        if {$index % 2 == 0 || $index == [llength $edges] - 1} {
            lappend tics "\"$edge\" $index"
        }
        incr index
    }
    return [join $tics ", "]
}

# Histogram section of the kit comparison report, with its drawings
#
# The drawings go to histograms/ beside the report, and run names the run
# under each of them.
proc roleak::histogram::section {results corner folder run} {
    set lines [list "" "## Histograms" "" \
        "Each histogram counts the states whose error against the shipped table falls in each\
        bin, on the layout netlist. A bin holds its lower edge, and the last bin holds every error\
        of +1000% and above. The drawings label the bins by their lower edges."]
    foreach by {class cell device} heading {"By state class" "By cell" "By dominant device type"} {
        set counts [count [groups $results $by]]
        set png [file join $folder histograms kit_comparison_${corner}_$by.png]
        draw $counts $png "State error against the shipped table at $corner, [string tolower $heading]" \
            [roleak::build reports histograms]
        lappend lines "" "### $heading" "" {*}[table $counts {sky130_fd_sc_hd__ ""}] "" \
            "!\[$heading\](histograms/[file tail $png])" "" \
            "Drawn by gnuplot from $run."
    }
    return $lines
}
