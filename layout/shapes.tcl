# Every cell script sources this file, the top cell's too, so it is read once.
if {[namespace exists ::shapes]} return

namespace eval shapes {
    variable geom {}
    variable gencell_of
    variable port_index 0
    namespace export grid rect square segment via1 via2 via3 stack jump pin labels label_rect start write \
        tap_strip tap_ring mim make put nfet fet resistor value x y at pitch strip gate first_gate \
        gate_bar place left right top bottom pad_fill terminal strap
}

# GRID AND PAINT
# Coordinates are in um, snapped to the 5 nm grid.
proc shapes::grid {value} {
    return [expr {round($value * 200)}]
}

proc shapes::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc shapes::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Straight wire with its ends squared off by half its width
proc shapes::segment {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# VIAS
# A square via1 suits wires of 0.32 um and more. The narrow one keeps metal 1 and metal 2 to
# 0.26 um across, each stretched along its own wire, for 0.26 um tracks at a tight pitch.
proc shapes::via1 {x y {shape square}} {
    if {$shape eq "narrow"} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        return
    }
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc shapes::via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc shapes::via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

proc shapes::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Metal 2 to metal 4, with metal 3 long enough for its minimum area
proc shapes::jump {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
}

# TAPS
# A strip of taps: diffusion, contact and li, with a metal 1 rail on top unless metal is 0
proc shapes::tap_strip {diff contact x1 y1 x2 y2 {metal 1}} {
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $diff $x1 [expr {$middle - 0.25}] $x2 [expr {$middle + 0.25}]
        rect locali [expr {$x1 + 0.1}] [expr {$middle - 0.085}] [expr {$x2 - 0.1}] [expr {$middle + 0.085}]
        set cut [list [expr {$x1 + 0.6}] [expr {$middle - 0.085}] [expr {$x2 - 0.6}] [expr {$middle + 0.085}]]
        set metal_rail [list [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $diff [expr {$middle - 0.25}] $y1 [expr {$middle + 0.25}] $y2
        rect locali [expr {$middle - 0.085}] [expr {$y1 + 0.1}] [expr {$middle + 0.085}] [expr {$y2 - 0.1}]
        set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.6}] [expr {$middle + 0.085}] [expr {$y2 - 0.6}]]
        set metal_rail [list $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]]
    }
    rect $contact {*}$cut
    if {$metal} {
        rect metal1 {*}$metal_rail
        rect mcon {*}$cut
    }
}

# A closed ring of taps on the centre lines x1..x2, y1..y2
proc shapes::tap_ring {diff contact x1 y1 x2 y2} {
    tap_strip $diff $contact [expr {$x1 - 0.25}] [expr {$y1 - 0.2}] [expr {$x2 + 0.25}] [expr {$y1 + 0.2}]
    tap_strip $diff $contact [expr {$x1 - 0.25}] [expr {$y2 - 0.2}] [expr {$x2 + 0.25}] [expr {$y2 + 0.2}]
    tap_strip $diff $contact [expr {$x1 - 0.2}] [expr {$y1 - 0.25}] [expr {$x1 + 0.2}] [expr {$y2 + 0.25}]
    tap_strip $diff $contact [expr {$x2 - 0.2}] [expr {$y1 - 0.25}] [expr {$x2 + 0.2}] [expr {$y2 + 0.25}]
}

# CAPACITORS
# A MIM unit with one small top-plate contact. The generator's contact covers the whole plate, and
# Magic would count its metal 4 over the bottom plate as wiring.
proc shapes::mim {x1 y1 x2 y2 contact_x contact_y} {
    rect metal3 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect mimcap $x1 $y1 $x2 $y2
    square mimcc $contact_x $contact_y 0.36
    square metal4 $contact_x $contact_y 0.365
}

# CELLS AND PORTS
# A labelled port, numbered in the order the ports are drawn
proc shapes::pin {name layer x1 y1 x2 y2} {
    variable port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}

# The labels of a saved cell, each with its layer and rectangle in um
proc shapes::labels {cell} {
    set labels {}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line -> layer x1 y1 x2 y2 -> name
            dict set labels $name [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    return $labels
}

# A label's layer and rectangle, moved by dx and dy
proc shapes::label_rect {labels name dx dy} {
    lassign [dict get $labels $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# An empty cell to draw in, also when an older copy is on disk
proc shapes::start {cell} {
    variable port_index 0
    units internal
    snap internal
    load $cell -silent
    select top cell
    select area
    delete
    select clear
    set ::shapes::geom {}
}

# The cell and everything under it, as .mag files and one GDS
proc shapes::write {cell} {
    set cells [list $cell]
    for {set i 0} {$i < [llength $cells]} {incr i} {
        foreach child [cellname list children [lindex $cells $i]] {
            if {$child ni $cells} {lappend cells $child}
        }
    }
    # Magic takes at most 2048 characters a command, so the cells are written a few at a time.
    for {set i 0} {$i < [llength $cells]} {incr i 20} {
        writeall force {*}[lrange $cells $i [expr {$i + 19}]]
    }
    load $cell
    gds write $cell
}

# DEVICES
# Every device is a generator cell placed by its centre, so its terminals follow from its parameters
proc shapes::make {name type params {orient 0}} {
    set type sky130_fd_pr__$type
    set params [dict merge [sky130::${type}_defaults] $params]
    set key [list $type $params]
    if {![info exists ::shapes::gencell_of($key)]} {
        set ::shapes::gencell_of($key) [magic::gencell_makecell sky130::$type {*}$params]
    }
    set cell $::shapes::gencell_of($key)
    lassign [cellname list property $cell FIXED_BBOX] -> -> hx hy
    if {$orient eq "90"} {lassign [list $hy $hx] hx hy}
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    dict set ::shapes::geom $name [dict create cell $cell orient $orient \
        hx [expr {$hx / 200.0}] hy [expr {$hy / 200.0}] \
        w [dict get $params w] l [dict get $params l] nf $nf]
}

proc shapes::put {name x y} {
    box values 0 0 0 0
    select cell [getcell [value $name cell] [value $name orient] child 0 0 parent [grid $x] [grid $y]]
    identify $name
    dict set ::shapes::geom $name x $x
    dict set ::shapes::geom $name y $y
    dict set ::shapes::geom $name box [lmap value [box values] {expr {$value / 200.0}}]
}

# A transistor of the given kit type, its total width split over nf fingers
proc shapes::fet {name type size {orient 0} {options {}}} {
    set nf [dict get $size nf]
    set params [dict create w [expr {[dict get $size w] / double($nf)}] l [dict get $size l] nf $nf]
    make $name $type [dict merge $params $options] $orient
}

proc shapes::nfet {name size {orient 0} {options {}}} {
    fet $name nfet_01v8 $size $orient $options
}

# Widths other than the kit's fixed ones are drawn by the 1p41 generator with its limits opened
proc shapes::resistor {name size {orient 0} {options {}}} {
    set w [dict get $size w]
    set params [dict merge [dict create w $w l [dict get $size l] nx 1 guard 1] $options]
    set fixed {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    if {[dict exists $fixed $w]} {
        make $name res_high_po_[dict get $fixed $w] $params $orient
    } else {
        make $name res_high_po_1p41 [dict merge $params [dict create wmin $w wmax $w]] $orient
    }
}

proc shapes::value {name key} {
    return [dict get $::shapes::geom $name $key]
}

proc shapes::x {point} {
    return [lindex $point 0]
}

proc shapes::y {point} {
    return [lindex $point 1]
}

# Device frame to cell frame
proc shapes::at {name dx dy} {
    set x [value $name x]
    set y [value $name y]
    if {[value $name orient] eq "90"} {
        return [list [expr {$x + $dy}] [expr {$y - $dx}]]
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc shapes::pitch {name} {
    set l [value $name l]
    if {[value $name nf] > 1} {set l [expr {max($l, 0.185)}]}
    return [expr {$l + 0.29}]
}

# Source or drain strip k (0 to nf), at height dy along it
proc shapes::strip {name k {dy 0}} {
    return [at $name [expr {($k - [value $name nf] / 2.0) * [pitch $name]}] $dy]
}

# Gate contact of finger i in the top (1) or bottom (-1) row, moved dx along the row
proc shapes::gate {name i side {dx 0}} {
    set x [expr {($i - ([value $name nf] - 1) / 2.0) * [pitch $name] + $dx}]
    return [at $name $x [expr {$side * ([value $name w] / 2.0 + 0.275)}]]
}

# Gates shorter than 0.26 um with several fingers have their contacts alternately top and bottom
proc shapes::first_gate {name side} {
    if {$side > 0 && [value $name nf] > 1 && [value $name l] < 0.26} {return 1}
    return 0
}

# Gate contacts of one row joined on metal 1
proc shapes::gate_bar {name side} {
    set first [first_gate $name $side]
    set last [expr {[value $name nf] - 1}]
    if {$first == 1 || ([value $name l] < 0.26 && $last % 2 != $first)} {
        set last [expr {$last - ($last - $first) % 2}]
    }
    segment metal1 0.23 {*}[gate $name $first $side] {*}[gate $name $last $side]
}

# A device placed by its lower left corner
proc shapes::place {name left bottom} {
    put $name [expr {$left + [value $name hx]}] [expr {$bottom + [value $name hy]}]
}

proc shapes::left {name} {
    return [expr {[value $name x] - [value $name hx]}]
}

proc shapes::right {name} {
    return [expr {[value $name x] + [value $name hx]}]
}

proc shapes::top {name} {
    return [expr {[value $name y] + [value $name hy]}]
}

proc shapes::bottom {name} {
    return [expr {[value $name y] - [value $name hy]}]
}

# An unused gate contact of a short gate has too little metal 1 on its own
proc shapes::pad_fill {name i side} {
    segment metal1 0.23 {*}[gate $name $i $side -0.2] {*}[gate $name $i $side 0.2]
}

# End contact of a resistor, on side 1 or -1
proc shapes::terminal {name side} {
    return [at $name 0 [expr {$side * ([value $name l] / 2.0 + 1.0)}]]
}

# Strips k0, k0+2, ... joined by a metal 2 strap at height dy, one via each
proc shapes::strap {name k0 dy} {
    for {set k $k0} {$k <= [value $name nf]} {incr k 2} {
        via1 {*}[strip $name $k $dy]
    }
    segment metal2 0.32 {*}[strip $name $k0 $dy] {*}[strip $name [expr {$k - 2}] $dy]
}
