# SHARED DRAWING
# la_input is drawn by la_stage's procedure. Run alone, this script sources la_stage.tcl without
# letting it draw its own cell.
if {[info procs la::stage] eq {}} {
    if {[info exists ::sylrx_top]} {
        source [file join [file dirname [info script]] la_stage.tcl]
    } else {
        set ::sylrx_top 1
        source [file join [file dirname [info script]] la_stage.tcl]
        unset ::sylrx_top
    }
}

# DEVICE SIZES
# The MIM sizes are those of the top plates, and the first node of each in the schematic is its
# top plate.
namespace eval la {
    variable input_size {
        R1 {w 3 l 5.68}
        R2 {w 3 l 5.68}
        M1 {w 40 l 0.3 nf 8}
        M2 {w 40 l 0.3 nf 8}
        M3 {w 100 l 0.5 nf 10}
        C1 {w 2.1 l 2.1}
        C2 {w 2.1 l 2.1}
        C3 {w 2.4 l 2.4}
        C4 {w 2.4 l 2.4}
    }
}

proc la::la_input {cell} {
    variable input_size
    stage $cell $input_size
}

# STANDALONE RUN
if {![info exists ::sylrx_top]} {
    la::la_input la_input
    la::write la_input
    quit -noprompt
}
