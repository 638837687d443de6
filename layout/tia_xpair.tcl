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
        MT {w 5 l 2.5 nf 2}
        RF {w 1 l 25}
        CF {w 5 l 5}
    }
    variable pair_half_width 5.5    ;# at least, for the common-mode resistor of rx_core below the pair
    variable riser 2.35             ;# x of the tr and ta risers to the degeneration row
    variable pair_exit {}
}

# THE PAIR
# The tails are one two-finger device on the centre line, lying on its side with vss on the middle
# strip, tr on the top strip and ta on the bottom one. MFR stands left of it and MFA right, each drain
# facing the half it loads, and the room below is left for the common-mode resistor of rx_core.
# The gate wires cross point-symmetrically and have the same length, because MFR and MFA are centred
# on the b tracks. The wire ba climbs to MFA's top contact and br drops to MFR's bottom one.
# R_F and C_F lie in a row above the vdd rail, R_F first and the two MIM units above it.
proc tia::tia_xpair {cell exit} {
    variable pair_size
    variable gap
    variable pair_half_width
    variable riser
    start $cell
    set a_y [dict get $exit a]
    set b_y [dict get $exit b]

    nfet MFR [dict get $pair_size MF] 0 {viagb 100 viagt 100}
    nfet MFA [dict get $pair_size MF] 0 {viagb 100 viagt 100}
    nfet MT [dict get $pair_size MT] 90 {viagl 100 viagr 100}
    set offset [expr {[value MT hx] + $gap + [value MFA hx]}]
    set floor [expr {$b_y - [value MFA hy]}]
    put MFR -$offset $b_y
    put MFA $offset $b_y
    put MT 0 [expr {$b_y - 1.0}]    ;# ba and br pass over equal parts of its gates here
    set edge [expr {max($pair_half_width, [right MFA] + $gap / 2.0)}]

    # SUPPLY RAILS
    lassign [dict get $exit vss] vss_bottom vss_top
    lassign [dict get $exit vdd] vdd_bottom vdd_top
    rect metal1 -$edge $vss_bottom $edge $vss_top
    # The vdd rail is narrower across the pair, because the ba wire runs just below it.
    set rail_bottom [expr {$vdd_bottom + 0.4}]
    rect metal2 -$edge $rail_bottom $edge $vdd_top

    # DRAINS TO THE A TRACKS
    set aa [strip MFR 0 [expr {$a_y - $b_y}]]
    set ar [strip MFA 1 [expr {$a_y - $b_y}]]
    stack {*}$aa
    stack {*}$ar
    segment metal3 0.4 -$edge $a_y {*}$aa
    segment metal3 0.4 {*}$ar $edge $a_y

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

    # TAILS TO THE SOURCES
    # Each strip runs on metal 2 to its M_F source. Both risers leave from the height of the tr strip,
    # ta's through MFA's source strip, so that they have the same length.
    set via_x [expr {[value MT w] / 2.0 - 0.16}]
    set tr_y [y [strip MT 0]]
    set ta_y [y [strip MT 2]]
    set source_r [x [strip MFR 1]]
    set source_a [x [strip MFA 0]]
    via1 -$via_x $tr_y
    via1 $source_r $tr_y
    segment metal2 0.32 -$via_x $tr_y $source_r $tr_y
    via1 $via_x $ta_y
    via1 $source_a $ta_y
    segment metal2 0.32 $via_x $ta_y $source_a $ta_y
    via1 $source_a $tr_y
    segment metal2 0.32 $riser $tr_y $source_a $tr_y

    # TAIL SOURCES TO VSS
    # The middle strip drops on metal 2 to the ring, and the ring joins the floor beside the br wire.
    set ring_y [expr {[value MT y] - [value MT hy]}]
    set source_x -0.7
    via1 $source_x [value MT y]
    via1 $source_x $ring_y
    segment metal2 0.32 $source_x [value MT y] $source_x $ring_y
    rect metal1 0.95 $floor 1.75 $ring_y

    # TAIL GATES TO NB
    # Both gate rows carry a bar, and nb leaves from the left one.
    set nb_y [dict get $exit nb]
    gate_bar MT 1
    gate_bar MT -1
    set nb [gate MT 1 -1]
    via1 {*}$nb
    segment metal2 0.32 {*}$nb [x $nb] $nb_y
    via2 [x $nb] $nb_y
    segment metal3 0.4 -$edge $nb_y $edge $nb_y

    # DEGENERATION ROW
    # R_F lies across the centre line just above the vdd rail, tr at its left end and ta at its right.
    # Its ring reaches vss through the rings of MFR and MFA below the rail.
    resistor RF [dict get $pair_size RF] 90 {viagl 100 viagr 100}
    set rf_bottom [expr {$vdd_top + 0.3}]
    place RF [expr {-[value RF hx]}] $rf_bottom
    set rf_y [value RF y]
    foreach name {MFR MFA} {
        set x [value $name x]
        rect metal1 [expr {$x - 0.4}] [expr {[top $name] - 0.1}] [expr {$x + 0.4}] [expr {$rf_bottom + 0.3}]
    }

    # The MIM units stand 1.34 um above the risers' metal 3, which capm.11 asks for.
    set w [dict get $pair_size CF w]
    set l [dict get $pair_size CF l]
    set mim_bottom [expr {$rf_y + 0.3 + 1.34}]
    set mim_top [expr {$mim_bottom + $l}]
    set inner [expr {0.6 + 0.2}]    ;# half of 1.2 um between bottom plates, and their margin
    set contact_y [expr {$mim_bottom + 0.6}]
    mim [expr {-$inner - $w}] $mim_bottom -$inner $mim_top -$riser $contact_y
    mim $inner $mim_bottom [expr {$inner + $w}] $mim_top $riser $contact_y

    # RISERS AND BOTTOM-PLATE LINKS
    # CFR's bottom plate reaches the ta riser, and CFA's the tr riser lower down, so that the links
    # pass each other.
    # Metal 3 at each change of layer is 0.6 um long for its minimum area.
    foreach side {-1 1} {
        set x [expr {$side * $riser}]
        foreach y [list $tr_y $rf_y] {
            via2 $x $y
            via3 $x $y
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        }
        segment metal4 0.4 $x $tr_y $x $contact_y
        set end [terminal RF $side]
        via1 {*}$end
        segment metal2 0.32 $x $rf_y {*}$end
    }
    foreach side {-1 1} depth {0.5 1.2} {
        set y [expr {$mim_bottom - $depth}]
        set x [expr {$side * $inner}]
        rect metal3 [expr {$x - 0.2}] [expr {$mim_bottom - 0.2}] [expr {$x + 0.2}] [expr {$y - 0.2}]
        via3 $x $y
        segment metal4 0.4 $x $y [expr {-$side * $riser}] $y
    }

    # PINS
    set inside [expr {0.4 - $edge}]
    pin ba metal3 -$edge [expr {$b_y - 0.2}] $inside [expr {$b_y + 0.2}]
    pin br metal3 [expr {-$inside}] [expr {$b_y - 0.2}] $edge [expr {$b_y + 0.2}]
    pin aa metal3 -$edge [expr {$a_y - 0.2}] $inside [expr {$a_y + 0.2}]
    pin ar metal3 [expr {-$inside}] [expr {$a_y - 0.2}] $edge [expr {$a_y + 0.2}]
    pin nb metal3 -$edge [expr {$nb_y - 0.2}] $inside [expr {$nb_y + 0.2}]
    pin vdd metal2 -$edge $rail_bottom $edge $vdd_top
    pin vss metal1 -$edge $vss_bottom $edge $vss_top

    set ::tia::pair_exit [dict create edge $edge floor $floor top [expr {$mim_top + 0.2}]]
    save $cell
}

# STANDALONE RUN
if {![info exists ::sylrx_top]} {
    tia::tia_half tia_half
    tia::tia_xpair tia_xpair $::tia::exit
    tia::write tia_xpair
    quit -noprompt
}
