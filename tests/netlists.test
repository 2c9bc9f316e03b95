# Netlist with layout junction geometry

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner tt_025C_1v80
set ebufn sky130_fd_sc_hd__ebufn_8

# A device as the reader gives it
proc device {name drain gate source {w 0.65} {geometry {}}} {
    dict create name $name model sky130_fd_pr__nfet_01v8 drain $drain gate $gate source $source bulk VNB \
        parameters [dict merge [dict create w $w l 0.15] $geometry] line 1
}

proc geometry {ad as pd ps} {
    dict create ad $ad as $as pd $pd ps $ps
}

# Numbers
test number-suffixes {SPICE numbers are read with their scale suffixes} {
    lmap text {650000u 1e+06u 0.65 150n 2MEG 3k 1.5} {format %.6g [roleak::netlists::number $text]}
} {0.65 1 0.65 1.5e-07 2e+06 3000 1.5}

test number-garbled {a word that is no number reads as empty} {
    roleak::netlists::number 0.6x5
} {}

# Pairing
test pair-same {a device pairs with its layout twin and takes its geometry} -body {
    roleak::netlists::pair cell [list [device X0 Y A VGND]] [list [device X7 Y A VGND 0.65 [geometry 1 2 3 4]]]
} -result {X0 {ad 1 as 2 pd 3 ps 4}}

test pair-exchanged {drain and source exchanged still pair, with the geometry turned round} -body {
    roleak::netlists::pair cell [list [device X0 Y A VGND]] [list [device X7 VGND A Y 0.65 [geometry 1 2 3 4]]]
} -result {X0 {ad 2 as 1 pd 4 ps 3}}

test pair-fingers {two identical parallel fingers pair one for one} -body {
    roleak::netlists::pair cell [list [device X0 Y A VGND] [device X1 Y A VGND]] \
        [list [device X5 Y A VGND 0.65 [geometry 1 2 3 4]] [device X6 VGND A Y 0.65 [geometry 5 6 7 8]]]
} -result {X0 {ad 1 as 2 pd 3 ps 4} X1 {ad 6 as 5 pd 8 ps 7}}

test pair-left-over {a layout device left over fails and names the cell and device} -body {
    roleak::netlists::pair cell [list [device X0 Y A VGND]] \
        [list [device X5 Y A VGND 0.65 [geometry 1 2 3 4]] [device X6 Y A VGND 0.65 [geometry 5 6 7 8]]]
} -returnCodes error -result {cell: layout device X6 (sky130_fd_pr__nfet_01v8, drain Y, gate A, source VGND, bulk VNB, w 0.65, l 0.15) is left over}

test pair-no-partner {a kit device whose width differs finds no partner and fails} -body {
    roleak::netlists::pair cell [list [device X0 Y A VGND 0.42]] [list [device X5 Y A VGND 0.65 [geometry 1 2 3 4]]]
} -returnCodes error -result {cell: kit device X0 (sky130_fd_pr__nfet_01v8, drain Y, gate A, source VGND, bulk VNB, w 0.42, l 0.15) has no partner in the layout
cell: layout device X5 (sky130_fd_pr__nfet_01v8, drain Y, gate A, source VGND, bulk VNB, w 0.65, l 0.15) is left over}

test pair-gate {a device on another gate net does not pair} -body {
    roleak::netlists::pair cell [list [device X0 Y A VGND]] [list [device X5 Y B VGND 0.65 [geometry 1 2 3 4]]]
} -returnCodes error -match glob -result {*cell: kit device X0 * has no partner in the layout*}

test pair-no-geometry {a layout device without its areas fails} -body {
    roleak::netlists::pair cell [list [device X0 Y A VGND]] [list [device X5 Y A VGND]]
} -returnCodes error -match glob -result {cell: layout device X5 * has no ad}

# Net names that differ between the kit and the layout
test rename-label {a layout label on an internal net takes the kit's name} -body {
    set kit [list [device X0 Y n1 VGND] [device X1 n1 A VGND]]
    set layout [list [device X4 Y k VGND 0.65 [geometry 1 2 3 4]] [device X5 k A VGND 0.65 [geometry 1 2 3 4]]]
    lassign [roleak::netlists::rename $kit $layout {A Y VGND VNB}] renamed map
    list $map [dict size [roleak::netlists::pair cell $kit $renamed]]
} -result {{k n1} 2}

test rename-port {a port is never renamed} -body {
    set kit [list [device X0 Y A VGND]]
    set layout [list [device X5 Y B VGND 0.65 [geometry 1 2 3 4]]]
    lindex [roleak::netlists::rename $kit $layout {A B Y VGND VNB}] 1
} -result {}

test rename-ambiguous {two kit nets that touch the same devices alike are not guessed between} -body {
    set kit [list [device X0 Y n1 VGND] [device X1 Y n2 VGND]]
    set layout [list [device X4 Y k VGND 0.65 [geometry 1 2 3 4]] [device X5 Y j VGND 0.65 [geometry 1 2 3 4]]]
    lindex [roleak::netlists::rename $kit $layout {Y VGND VNB}] 1
} -result {}

test rename-joined {a kit net that the layout joins to a port is not renamed and names itself} -body {
    set kit [list [device X0 Y A n1]]
    set layout [list [device X4 Y A VGND 0.65 [geometry 1 2 3 4]]]
    lassign [roleak::netlists::rename $kit $layout {A Y VGND VNB}] renamed map
    roleak::netlists::pair cell $kit $renamed
} -returnCodes error -match glob -result {cell: kit nets not in the layout: n1
cell: layout nets not in the kit: VGND
*has no partner in the layout*}

# Resistors
test resistor-pairs {a poly resistor pairs with its ends either way round and takes no geometry} -body {
    set kit [roleak::netlists::devices ".subckt c HI VPWR\nXR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u\n.ends\n" kit]
    set layout [roleak::netlists::devices ".subckt c HI VPWR\nX0 VPWR HI sky130_fd_pr__res_generic_po w=0.48 l=0.045\n.ends\n" layout]
    set paired [roleak::netlists::pair cell $kit $layout]
    list $paired [roleak::netlists::annotate cell ".subckt c HI VPWR\nXR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u\n.ends\n" $paired]
} -result [list {XR1 {}} ".subckt c HI VPWR\nXR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u\n.ends\n"]

test resistor-other-width {a resistor of another width does not pair} -body {
    set kit [roleak::netlists::devices ".subckt c HI VPWR\nXR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u\n.ends\n" kit]
    set layout [roleak::netlists::devices ".subckt c HI VPWR\nX0 VPWR HI sky130_fd_pr__res_generic_po w=0.5 l=0.045\n.ends\n" layout]
    roleak::netlists::pair cell $kit $layout
} -returnCodes error -match glob -result {*kit device XR1 (sky130_fd_pr__res_generic_po, ends HI and VPWR, w 0.48, l 0.045) has no partner*}

test probe-resistors {metal resistors on one net or to nothing else are dropped} -body {
    set text ".subckt c A X\nX0 X A VGND VNB n w=0.65 l=0.15\nR0 VPWR m5_1# m w=1 l=1\nR1 X X m w=1 l=1\n.ends\n"
    lmap device [roleak::netlists::devices $text out] {dict get $device name}
} -result X0

test probe-resistor-between-nets {a resistor between two nets that devices use fails} -body {
    roleak::netlists::devices ".subckt c A X\nX0 X A VGND VNB n w=0.65 l=0.15\nR0 X A m w=1 l=1\n.ends\n" out/c.spice
} -returnCodes error -result {out/c.spice:3: element R0 is not a device subckt instance}

# Reading device lines
test devices-read {device lines are read with continuations and scaled numbers} -body {
    set devices [roleak::netlists::devices ".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=650000u l=150000u\n.ends\n" text]
    set first [lindex $devices 0]
    list [llength $devices] [dict get $first source] [format %.6g [dict get $first parameters w]]
} -result {1 VGND 0.65}

test devices-garbled {a device line with a node missing fails and names the file and line} -body {
    roleak::netlists::devices ".subckt c A Y\nX0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n" out/c.spice
} -returnCodes error -result {out/c.spice:2: cannot read device line "X0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"}

test devices-garbled-number {a parameter that is no number fails} -body {
    roleak::netlists::devices ".subckt c A Y\nX0 Y A VGND VNB n w=0.6x5 l=0.15\n.ends\n" out/c.spice
} -returnCodes error -result {out/c.spice:2: cannot read "w=0.6x5" of X0}

test devices-element {an element other than a device subckt fails} -body {
    roleak::netlists::devices ".subckt c A Y\nC0 Y 0 1f\n.ends\n" out/c.spice
} -returnCodes error -result {out/c.spice:2: element C0 is not a device subckt instance}

# Annotation
test annotate-lines {each device line gains its four geometry values, other lines stay} -body {
    roleak::netlists::annotate cell ".subckt c A Y\nX0 Y A VGND VNB n w=650000u l=150000u\n.ends\n" \
        {X0 {ad 0.08775 as 0.169 pd 0.92 ps 1.82}}
} -result ".subckt c A Y\nX0 Y A VGND VNB n w=650000u l=150000u ad=0.08775 as=0.169 pd=0.92 ps=1.82\n.ends\n"

# The stage on the kit
set folder [kit_build netlist [list $ebufn]]

test write-ebufn {every device of ebufn_8 pairs and carries its geometry} -body {
    set devices [roleak::netlists::devices [roleak::read_file [roleak::netlists::path $ebufn]] written]
    list [llength $devices] [llength [lmap device $devices {
        if {![dict exists $device parameters ad] || ![dict exists $device parameters ps]} continue
        set device
    }]] [string match "*38 devices paired*" $quiet_output]
} -result {38 38 1}

test write-kit-unchanged {the written netlist is the kit's subckt with only the geometry added} -body {
    set written [regsub -all { ad=\S+ as=\S+ pd=\S+ ps=\S+} [roleak::read_file [roleak::netlists::path $ebufn]] ""]
    expr {$written eq [dict get [roleak::kit::subckt $ebufn] text]}
} -result 1

# Run a script with PATH replaced, clearing Tcl's cache of command paths
proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(magic)
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(magic)
    }
}

# Put a stand-in magic first on PATH
proc stand_in {lines} {
    set stand [scratch netlist_stand_in]
    roleak::write_file [file join $stand magic] [join $lines \n]\n
    file attributes [file join $stand magic] -permissions 0755
    return $stand:$::env(PATH)
}

test magic-missing {magic missing from PATH fails and names the layout} -body {
    with_path [scratch netlist_empty_path] {roleak::netlists::write $ebufn}
} -returnCodes error -match glob -result {magic is not on PATH, so */mag/sky130_fd_sc_hd__ebufn_8.mag cannot be extracted}

test magic-garbled {a garbled line in magic's output fails and names the output} -body {
    with_path [stand_in {
        "#!/bin/sh"
        "# Stand-in for magic that writes an extraction with a node missing"
        "cell=$(basename \"$PWD\")"
        "printf '.subckt %s A Y\\nX0 Y A VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\\n.ends\\n' \"$cell\" > \"$cell.spice\""
    }] {roleak::netlists::write $ebufn}
} -returnCodes error -match glob -result {*/netlists/extract/sky130_fd_sc_hd__ebufn_8/sky130_fd_sc_hd__ebufn_8.spice:2: cannot read device line*}

test magic-failed {magic that writes nothing fails and names its log} -body {
    with_path [stand_in {"#!/bin/sh" "# Stand-in for magic that fails" "exit 3"}] {roleak::netlists::write $ebufn}
} -returnCodes error -match glob -result {magic did not extract */sky130_fd_sc_hd__ebufn_8.mag (log */magic.log)}

test netlist-kind {an unknown netlist kind fails} -body {
    roleak::netlists::text $ebufn other
} -returnCodes error -result {netlist must be layout or kit, not other}

cleanupTests
