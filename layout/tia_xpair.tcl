# SHARED PROCEDURES AND THE HALF'S EXITS
# Run alone, this script draws tia_half first, whose exits set the pair's tracks.
if {[info procs tia::tia_half] eq {}} {
    if {[info exists ::sylrx_top]} {
        source [file join [file dirname [info script]] tia_half.tcl]
    } else {
        set ::sylrx_top 1
        source [file join [file dirname [info script]] tia_half.tcl]
        unset ::sylrx_top
    }
}

# DEVICE SIZES
namespace eval tia {
    variable pair_size {
        MF {w 10 l 0.3 nf 1}
        MT {w 5 l 2.5 nf 1}
    }
    variable pair_half_width 5.5    ;# at least, for the common-mode resistor of rx_core below the pair
    variable pair_exit {}
}

# THE PAIR
# MT stands on the centre line with MFR left of it and MFA right, each drain facing the half it loads.
# Their bottoms are level, and the room below is left for the common-mode resistor of rx_core.
# The gate wires cross point-symmetrically and have the same length, because the devices are centred
# on the b tracks. The wire ba climbs to MFA's top contact and br drops to MFR's bottom one.
proc tia::tia_xpair {cell exit} {
    variable pair_size
    variable gap
    variable pair_half_width
    start $cell
    set a_y [dict get $exit a]
    set b_y [dict get $exit b]

    nfet MFR [dict get $pair_size MF] 0 {viagb 100}
    nfet MFA [dict get $pair_size MF] 0 {viagb 100}
    nfet MT [dict get $pair_size MT] 0 {viagt 100 viagb 100}
    set offset [expr {[value MT hx] + $gap + [value MFA hx]}]
    set floor [expr {$b_y - [value MFA hy]}]
    put MFR -$offset $b_y
    put MFA $offset $b_y
    place MT [expr {-[value MT hx]}] $floor
    set edge [expr {max($pair_half_width, [right MFA] + $gap / 2.0)}]

    # SUPPLY RAILS
    lassign [dict get $exit vss] vss_bottom vss_top
    lassign [dict get $exit vdd] vdd_bottom vdd_top
    rect metal1 -$edge $vss_bottom $edge $vss_top
    rect metal2 -$edge $vdd_bottom $edge $vdd_top

    # DRAINS TO THE A TRACKS
    set aa [strip MFR 0 [expr {$a_y - $b_y}]]
    set ar [strip MFA 1 [expr {$a_y - $b_y}]]
    stack {*}$aa
    stack {*}$ar
    segment metal3 0.4 -$edge $a_y {*}$aa
    segment metal3 0.4 {*}$ar $edge $a_y

    # TAIL
    set tail_y [expr {[value MT y] + 1.5}]
    set tail_r [strip MFR 1 [expr {$tail_y - $b_y}]]
    set tail_a [strip MFA 0 [expr {$tail_y - $b_y}]]
    via1 {*}$tail_r
    via1 {*}$tail_a
    via1 {*}[strip MT 0 1.5]
    segment metal2 0.32 {*}$tail_r {*}$tail_a

    # GATES ACROSS THE CENTRE LINE
    set reach [expr {$offset + 0.8}]
    set top [gate MFA 0 1]
    set bottom [gate MFR 0 -1]
    segment metal1 0.23 {*}$top $reach [y $top]
    segment metal1 0.23 {*}$bottom -$reach [y $bottom]
    stack $reach [y $top]
    stack -$reach [y $bottom]
    pad_fill MFA 0 -1
    pad_fill MFR 0 1
    set step 0.5
    segment metal3 0.4 -$edge $b_y -$step $b_y
    segment metal3 0.4 -$step $b_y -$step [y $top]
    segment metal3 0.4 -$step [y $top] $reach [y $top]
    segment metal3 0.4 $edge $b_y $step $b_y
    segment metal3 0.4 $step $b_y $step [y $bottom]
    segment metal3 0.4 $step [y $bottom] -$reach [y $bottom]
    if {[y $top] + 0.185 + 0.14 > $vdd_bottom} {
        error "MFA's gate contact is too close to the vdd rail"
    }

    # TAIL SOURCE TO ITS RING
    set source [strip MT 1 -1.5]
    via1 {*}$source
    via1 [x $source] $floor
    segment metal2 0.32 {*}$source [x $source] $floor

    # TAIL GATE TO NB
    set nb_y [dict get $exit nb]
    set nb [gate MT 0 -1]
    via1 {*}$nb
    segment metal2 0.32 {*}$nb 0 $nb_y
    via2 0 $nb_y
    segment metal3 0.4 -$edge $nb_y $edge $nb_y

    # PINS
    set inside [expr {0.4 - $edge}]
    pin ba metal3 -$edge [expr {$b_y - 0.2}] $inside [expr {$b_y + 0.2}]
    pin br metal3 [expr {-$inside}] [expr {$b_y - 0.2}] $edge [expr {$b_y + 0.2}]
    pin aa metal3 -$edge [expr {$a_y - 0.2}] $inside [expr {$a_y + 0.2}]
    pin ar metal3 [expr {-$inside}] [expr {$a_y - 0.2}] $edge [expr {$a_y + 0.2}]
    pin nb metal3 -$edge [expr {$nb_y - 0.2}] $inside [expr {$nb_y + 0.2}]
    pin vdd metal2 -$edge $vdd_bottom $edge $vdd_top
    pin vss metal1 -$edge $vss_bottom $edge $vss_top

    set ::tia::pair_exit [dict create edge $edge floor $floor]
    save $cell
}

# STANDALONE RUN
if {![info exists ::sylrx_top]} {
    tia::tia_half tia_half
    tia::tia_xpair tia_xpair $::tia::exit
    tia::write tia_xpair
    quit -noprompt
}
