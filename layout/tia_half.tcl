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
    variable geom {}
    variable exit {}
    variable gencell_of
    variable port_index 0
}

# GRID AND PAINT
proc tia::grid {value} {
    return [expr {round($value * 200)}]
}

proc tia::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc tia::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Straight wire with its ends squared off by half its width
proc tia::segment {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc tia::via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc tia::via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc tia::via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

proc tia::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# A labelled port, numbered in the order the ports are drawn
proc tia::pin {name layer x1 y1 x2 y2} {
    variable port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}

# An empty cell to draw in, also when an older copy is on disk
proc tia::start {cell} {
    variable port_index 0
    units internal
    snap internal
    load $cell -silent
    select top cell
    select area
    delete
    select clear
    set ::tia::geom {}
}

# The cell and everything under it, as .mag files and one GDS
proc tia::write {cell} {
    set cells [list $cell]
    for {set i 0} {$i < [llength $cells]} {incr i} {
        foreach child [cellname list children [lindex $cells $i]] {
            if {$child ni $cells} {lappend cells $child}
        }
    }
    writeall force {*}$cells
    load $cell
    gds write $cell
}

# DEVICES
# Every device is a generator cell placed by its centre, so its terminals follow from its parameters
proc tia::make {name type params {orient 0}} {
    set type sky130_fd_pr__$type
    set params [dict merge [sky130::${type}_defaults] $params]
    set key [list $type $params]
    if {![info exists ::tia::gencell_of($key)]} {
        set ::tia::gencell_of($key) [magic::gencell_makecell sky130::$type {*}$params]
    }
    set cell $::tia::gencell_of($key)
    lassign [cellname list property $cell FIXED_BBOX] -> -> hx hy
    if {$orient eq "90"} {lassign [list $hy $hx] hx hy}
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    dict set ::tia::geom $name [dict create cell $cell orient $orient \
        hx [expr {$hx / 200.0}] hy [expr {$hy / 200.0}] \
        w [dict get $params w] l [dict get $params l] nf $nf]
}

proc tia::put {name x y} {
    box values 0 0 0 0
    select cell [getcell [value $name cell] [value $name orient] child 0 0 parent [grid $x] [grid $y]]
    identify $name
    dict set ::tia::geom $name x $x
    dict set ::tia::geom $name y $y
    dict set ::tia::geom $name box [lmap value [box values] {expr {$value / 200.0}}]
}

proc tia::nfet {name size {orient 0} {options {}}} {
    set nf [dict get $size nf]
    set params [dict create w [expr {[dict get $size w] / double($nf)}] l [dict get $size l] nf $nf]
    make $name nfet_01v8 [dict merge $params $options] $orient
}

# Widths other than the kit's fixed ones are drawn by the 1p41 generator with its limits opened
proc tia::resistor {name size {orient 0} {options {}}} {
    set w [dict get $size w]
    set params [dict merge [dict create w $w l [dict get $size l] nx 1 guard 1] $options]
    set fixed {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    if {[dict exists $fixed $w]} {
        make $name res_high_po_[dict get $fixed $w] $params $orient
    } else {
        make $name res_high_po_1p41 [dict merge $params [dict create wmin $w wmax $w]] $orient
    }
}

proc tia::value {name key} {
    return [dict get $::tia::geom $name $key]
}

proc tia::x {point} {
    return [lindex $point 0]
}

proc tia::y {point} {
    return [lindex $point 1]
}

# Device frame to cell frame
proc tia::at {name dx dy} {
    set x [value $name x]
    set y [value $name y]
    if {[value $name orient] eq "90"} {
        return [list [expr {$x + $dy}] [expr {$y - $dx}]]
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc tia::pitch {name} {
    set l [value $name l]
    if {[value $name nf] > 1} {set l [expr {max($l, 0.185)}]}
    return [expr {$l + 0.29}]
}

# Source or drain strip k (0 to nf), at height dy along it
proc tia::strip {name k {dy 0}} {
    return [at $name [expr {($k - [value $name nf] / 2.0) * [pitch $name]}] $dy]
}

# Gate contact of finger i in the top (1) or bottom (-1) row, moved dx along the row
proc tia::gate {name i side {dx 0}} {
    set x [expr {($i - ([value $name nf] - 1) / 2.0) * [pitch $name] + $dx}]
    return [at $name $x [expr {$side * ([value $name w] / 2.0 + 0.275)}]]
}

# Gates shorter than 0.26 um with several fingers have their contacts alternately top and bottom
proc tia::first_gate {name side} {
    if {$side > 0 && [value $name nf] > 1 && [value $name l] < 0.26} {return 1}
    return 0
}

# Gate contacts of one row joined on metal 1
proc tia::gate_bar {name side} {
    set first [first_gate $name $side]
    set last [expr {[value $name nf] - 1}]
    if {$first == 1 || ([value $name l] < 0.26 && $last % 2 != $first)} {
        set last [expr {$last - ($last - $first) % 2}]
    }
    segment metal1 0.23 {*}[gate $name $first $side] {*}[gate $name $last $side]
}

# A device placed by its lower left corner
proc tia::place {name left bottom} {
    put $name [expr {$left + [value $name hx]}] [expr {$bottom + [value $name hy]}]
}

proc tia::left {name} {
    return [expr {[value $name x] - [value $name hx]}]
}

proc tia::right {name} {
    return [expr {[value $name x] + [value $name hx]}]
}

proc tia::top {name} {
    return [expr {[value $name y] + [value $name hy]}]
}

# An unused gate contact of a short gate has too little metal 1 on its own
proc tia::pad_fill {name i side} {
    segment metal1 0.23 {*}[gate $name $i $side -0.2] {*}[gate $name $i $side 0.2]
}

proc tia::terminal {name side} {
    return [at $name 0 [expr {$side * ([value $name l] / 2.0 + 1.0)}]]
}

# Strips k0, k0+2, ... joined by a metal 2 strap at height dy, one via each
proc tia::strap {name k0 dy} {
    for {set k $k0} {$k <= [value $name nf]} {incr k 2} {
        via1 {*}[strip $name $k $dy]
    }
    segment metal2 0.32 {*}[strip $name $k0 $dy] {*}[strip $name [expr {$k - 2}] $dy]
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
