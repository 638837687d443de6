source [file join [file dirname [info script]] shapes.tcl]
namespace eval tia {namespace import ::shapes::*}

# DEVICE SIZES
# Transistor widths are totals over the fingers, as in the schematic. Every name stays in
# namespace tia because the top cell's script sources this file.
namespace eval tia {
    variable half_size {
        R1 {w 5.73 l 21.5}
        R3 {w 2 l 16}
        R5 {w 1 l 6}
        M1 {w 20 l 0.15 nf 4}
        MS {w 40 l 2.5 nf 8}
        M3 {w 80 l 0.15 nf 16}
        M5 {w 4 l 0.2 nf 1}
    }
    variable gap 1.2            ;# between neighbouring guard rings
    variable input_gap 1.8      ;# between M3 and MS, for the input pin and the vg3 tie
    variable b_track 13.85      ;# centre of the pair's devices, which the top cell sets
    variable exit {}
}

# THE HALF
# Three rows stand on the vss rail: the transistors M1, MS, M3 and M5 from the outer edge, then R1 and
# R5 lying on their side, then R3. Every device has its own tap ring. Rings carry metal 1 on opposite
# sides only, because a ring with metal 1 on two adjacent sides can get mcon errors at the corner.
# The input node joins M1, MS and M3 on one metal 2 strap, and M3 has it on its eight inner strips.
# M3 sits next to M5 and the pair, so that node a stays short.
proc tia::tia_half {cell {r1_length {}}} {
    variable half_size
    variable gap
    variable input_gap
    variable b_track
    set size $half_size
    if {$r1_length ne {}} {dict set size R1 l $r1_length}
    start $cell

    # Metal 1 covers the lower part of each input strip and the upper part of the others, where the
    # straps land. Full strips side by side would put 14 fF between the input and node a.
    foreach name {M1 MS M3 M5} options {
        {viasrc -40 viadrn +40} {} {viasrc +40 viadrn -40} {}
    } {
        nfet $name [dict get $size $name] 0 [dict merge {viagt 100 viagb 100} $options]
    }
    foreach name {R1 R5 R3} {resistor $name [dict get $size $name] 90}

    # PLACEMENT
    # R1 keeps its outer end when its length changes, so that its output terminal stays in place.
    # R3 has node a at its inner end, above M3's last strip.
    place M1 0 0
    place MS [expr {[right M1] + $gap}] 0
    place M3 [expr {[right MS] + $input_gap}] 0
    place M5 [expr {[right M3] + $gap}] 0
    set row2 [expr {max([top M1], [top M3], [top MS], [top M5]) + $gap}]
    place R1 0 $row2
    set x_b [x [strip M5 0]]
    put R5 [expr {$x_b - [dict get $size R5 l] / 2.0 - 1.0}] [expr {$row2 + [value R5 hy]}]
    set row3 [expr {max([top R1], [top R5]) + $gap}]
    set x_a [x [strip M3 [value M3 nf]]]
    put R3 [expr {$x_a - [dict get $size R3 l] / 2.0 - 1.0}] [expr {$row3 + [value R3 hy]}]
    set outer -0.6
    set inner [expr {max([right M5], [right R5], [right R3]) + $gap / 2.0}]

    # SUPPLY RAILS
    set vss_bottom -1.3
    set vss_top 0.115
    rect metal1 $outer $vss_bottom $inner $vss_top
    set vdd_bottom [expr {max([top R1], [top R5], [top R3]) + 0.6}]
    set vdd_top [expr {$vdd_bottom + 1.0}]
    rect metal2 $outer $vdd_bottom $inner $vdd_top
    foreach name {R1 R3 R5} side {1 -1 -1} {
        set point [terminal $name $side]
        via1 {*}$point
        segment metal2 0.32 {*}$point [x $point] $vdd_bottom
    }

    # INPUT STRAP AND PIN
    set in_y [expr {[value M3 y] - 1.0}]
    foreach name {M1 MS M3} first {0 1 1} {
        for {set k $first} {$k <= [value $name nf]} {incr k 2} {
            via1 [x [strip $name $k]] $in_y
        }
    }
    segment metal2 0.32 [x [strip M1 0]] $in_y [x [strip M3 [expr {[value M3 nf] - 1}]]] $in_y
    set x_in [expr {[right MS] + 0.45}]
    segment metal2 0.32 $x_in $in_y $x_in $vss_bottom

    # SINK SOURCES TO VSS
    set vss_y [expr {($vss_bottom + $vss_top) / 2.0}]
    for {set k 0} {$k <= [value MS nf]} {incr k 2} {
        set point [strip MS $k -2.0]
        via1 {*}$point
        via1 [x $point] $vss_y
        segment metal2 0.32 {*}$point [x $point] $vss_y
    }

    # SINK GATE TO NB
    # The bias crosses M3's gate row between the rows, on metal 3.
    gate_bar MS 1
    set nb_y [expr {$row2 - 0.4}]
    set nb_tap [gate MS [expr {[value MS nf] - 1}] 1]
    via1 {*}$nb_tap
    segment metal2 0.32 {*}$nb_tap [x $nb_tap] $nb_y
    via2 [x $nb_tap] $nb_y
    segment metal3 0.4 [x $nb_tap] $nb_y $inner $nb_y

    # M1 OUTPUT AND GATE
    # The output leaves between the rows, clear of the input strips.
    strap M1 1 1.5
    set out_y [expr {$row2 - $gap / 2.0}]
    set x_out [x [strip M1 1]]
    set r1_out [terminal R1 -1]
    segment metal2 0.32 $x_out [y [strip M1 1 1.5]] $x_out [y $r1_out]
    segment metal2 0.32 $x_out [y $r1_out] {*}$r1_out
    via1 {*}$r1_out
    segment metal2 0.32 $outer $out_y $x_out $out_y
    set x_g [expr {[right M1] + $gap / 2.0}]
    gate_bar M1 -1
    gate_bar M1 1
    set g_bottom [gate M1 0 -1]
    set g_top [gate M1 [first_gate M1 1] 1]
    segment metal1 0.23 {*}$g_bottom $x_g [y $g_bottom]
    segment metal1 0.23 {*}$g_top $x_g [y $g_top]
    segment metal1 0.23 $x_g [y $g_bottom] $x_g [y $g_top]
    set g_y [value M1 y]
    stack $x_g $g_y

    # M3 DRAIN TO R3 AND THE A TRACK, GATE TO VG3
    strap M3 0 1.5
    set strap_y [y [strip M3 0 1.5]]
    set a_y [expr {$b_track - 1.5}]
    set r3_a [terminal R3 1]
    via1 {*}$r3_a
    segment metal2 0.32 $x_a $strap_y {*}$r3_a
    via2 $x_a $a_y
    segment metal3 0.4 $x_a $a_y $inner $a_y
    set x_vg3 [expr {[left M3] - 0.65}]
    gate_bar M3 -1
    gate_bar M3 1
    set vg3_bottom [gate M3 0 -1]
    set vg3_top [gate M3 1 1]
    segment metal1 0.23 {*}$vg3_bottom $x_vg3 [y $vg3_bottom]
    segment metal1 0.23 {*}$vg3_top $x_vg3 [y $vg3_top]
    segment metal1 0.23 $x_vg3 [y $vg3_bottom] $x_vg3 [y $vg3_top]
    stack $x_vg3 [y $vg3_top]

    # The vg3 track runs over the top of M3's ring, away from the node a strips.
    set vg3_y [expr {[top M3] - 0.1}]
    segment metal3 0.4 $x_vg3 [y $vg3_top] $x_vg3 $vg3_y
    segment metal3 0.4 $x_vg3 $vg3_y $inner $vg3_y

    # M5 GATE, DRAIN AND SOURCE
    set s_y [expr {[value M5 y] + 0.65}]
    set x_ga [expr {[left M5] - $gap / 2.0}]
    set gate_a [gate M5 0 1]
    segment metal1 0.23 {*}$gate_a $x_ga [y $gate_a]
    via1 $x_ga [y $gate_a]
    segment metal2 0.32 $x_a $strap_y $x_ga $strap_y
    segment metal2 0.32 $x_ga $strap_y $x_ga [y $gate_a]
    pad_fill M5 0 -1
    set drain [strip M5 0 [expr {[value M5 w] / 2.0 - 0.5}]]
    set r5_b [terminal R5 1]
    via1 {*}$drain
    via1 {*}$r5_b
    segment metal2 0.32 {*}$drain $x_b $b_track
    via2 $x_b $b_track
    segment metal3 0.4 $x_b $b_track $inner $b_track
    set source [strip M5 1]
    stack [x $source] $s_y
    segment metal3 0.4 [x $source] $s_y $inner $s_y

    # PINS
    set edge [expr {$inner - 0.4}]
    pin in metal2 [expr {$x_in - 0.16}] $vss_bottom [expr {$x_in + 0.16}] [expr {$vss_bottom + 0.4}]
    pin out metal2 $outer [expr {$out_y - 0.16}] [expr {$outer + 0.4}] [expr {$out_y + 0.16}]
    pin a metal3 $edge [expr {$a_y - 0.2}] $inner [expr {$a_y + 0.2}]
    pin b metal3 $edge [expr {$b_track - 0.2}] $inner [expr {$b_track + 0.2}]
    pin g metal3 [expr {$x_g - 0.2}] [expr {$g_y - 0.35}] [expr {$x_g + 0.2}] [expr {$g_y + 0.35}]
    pin s metal3 $edge [expr {$s_y - 0.2}] $inner [expr {$s_y + 0.2}]
    pin nb metal3 $edge [expr {$nb_y - 0.2}] $inner [expr {$nb_y + 0.2}]
    pin vg3 metal3 $edge [expr {$vg3_y - 0.2}] $inner [expr {$vg3_y + 0.2}]
    pin vdd metal2 $outer $vdd_bottom $inner $vdd_top
    pin vss metal1 $outer $vss_bottom $inner $vss_top

    set ::tia::exit [dict create inner $inner outer $outer a $a_y b $b_track s $s_y nb $nb_y vg3 $vg3_y \
        out $out_y in $x_in g [list $x_g $g_y] b_x $x_b vss [list $vss_bottom $vss_top] \
        vdd [list $vdd_bottom $vdd_top]]
    save $cell
}

# STANDALONE RUN
if {![info exists ::sylrx_top]} {
    tia::tia_half tia_half
    tia::write tia_half
    quit -noprompt
}
