# Merged library

namespace eval roleak::cmd {}

# Merge the cells that pass the kit median into one library of the corner
proc roleak::cmd::merge {corner cells} {
    set header [roleak::liberty::header $corner]
    set shipped [roleak::liberty::header_of [roleak::liberty::shipped_path $corner]]
    set limit [roleak::limit kit_median_pct]
    set kit [roleak::setting kit]
    set path [roleak::build lib $corner ${kit}__$corner.lib]

    # Sort the cells by the merge gate
    set kept {}
    set groups {}
    foreach cell $cells {
        set comparison [roleak::report::load [roleak::build meas $corner $cell.cmp] cell key median]
        lassign [roleak::liberty::inputs $corner $cell] view leak cap
        if {[dict get $comparison key] ne [dict get $leak key]} {
            roleak::fail "$cell: comparison at $corner is older than its leakage run; run compare again"
        }
        set median [dict get $comparison median]
        if {![roleak::compare::passes $median]} {
            puts "merge: left out $cell (kit median [roleak::report::percent $median] is past $limit%)"
            continue
        }
        puts "merge: kept $cell (kit median [roleak::report::percent $median])"
        lappend kept $cell
        lappend groups [roleak::liberty::cell_text $view $leak $cap $header]
    }

    # Drop the old library when no cell passes, so sign-off never reads a stale one
    if {![llength $kept]} {
        file delete $path
        puts stderr "merge: NO CELL PASSED the kit median of $limit% at $corner;\
            no merged library is written and $corner drops out of sign-off"
        return
    }
    roleak::liberty::write $path "bin/roleak merge -corner $corner" $header $groups $shipped
    puts "merge: wrote $path with [llength $kept] of [llength $cells] cells"
}
