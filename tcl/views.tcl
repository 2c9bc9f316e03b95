# Cell views

namespace eval roleak::views {}
namespace eval roleak::cmd {}

# Write the header record and one view per cell; answer the refused cells
proc roleak::views::write {corner cells} {
    set start [clock milliseconds]
    set folder [roleak::build views $corner]
    set header [roleak::kit::header $corner]
    roleak::save_record [file join $folder header.dict] $header
    puts "views $corner: header of [dict get $header library]"
    set refused {}
    foreach cell $cells {
        file delete [file join $folder $cell.dict]
        roleak::attempt refused $cell {
            set view [roleak::kit::view $corner $cell]
            set states [roleak::logic::states $view]
            set classes [lsort -unique [lmap state $states {dict get $state class}]]
            roleak::save_record [file join $folder $cell.dict] $view
            puts "views $corner: $cell, inputs [join [dict get $view inputs] {, }],\
                [llength $states] states in [llength $classes] classes,\
                [llength [dict get $view shipped_leakage]] shipped leakage groups"
        }
    }
    puts [format "views %s: %d cells in %.2f s" $corner [llength $cells] \
              [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $refused
}

proc roleak::cmd::views {corner cells} {
    roleak::settle views $corner $cells [roleak::views::write $corner $cells]
}
