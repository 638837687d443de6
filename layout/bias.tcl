source [file join [file dirname [info script]] shapes.tcl]
namespace eval bias {
    namespace import ::shapes::grid ::shapes::rect ::shapes::square ::shapes::segment ::shapes::via1 \
        ::shapes::via2 ::shapes::via3 ::shapes::stack ::shapes::jump ::shapes::pin ::shapes::start ::shapes::write \
        ::shapes::tap_strip ::shapes::tap_ring ::shapes::x ::shapes::y
}

# DEVICE SIZES
# Transistor widths are totals over the fingers of one copy, and m counts the copies, as in the schematic.
namespace eval bias {
    variable size {
        M1 {w 2 l 2.5 nf 1}
        M12 {w 2 l 2.5 nf 1}
        M19 {w 1 l 2.5 nf 1}
        MND {w 40 l 8 nf 1 m 4}
        M20 {w 40 l 8 nf 1 m 4}
        M17 {w 40 l 8 nf 1 m 4}
        MR {w 8 l 1 nf 1}
        M21 {w 8 l 1 nf 1}
        M2 {w 20 l 2 nf 1}
        M3 {w 20 l 2 nf 1}
        M4 {w 20 l 2 nf 1}
        M5 {w 2 l 0.15 nf 1}
        M6 {w 8 l 0.15 nf 2}
        M7 {w 5 l 0.5 nf 1}
        M8 {w 0.42 l 10 nf 1}
        M9 {w 0.42 l 10 nf 1}
        M10 {w 1 l 1 nf 1}
        M11 {w 1 l 0.5 nf 1}
        M13 {w 4 l 2 nf 1}
        M14 {w 4 l 2 nf 1}
        M15 {w 2 l 0.5 nf 1}
        M16 {w 4 l 12.8 nf 1 m 40}
        M18 {w 0.5 l 1 nf 1}
        R2 {w 3 l 5.68}
        R3 {w 3 l 5.68}
        R4 {w 3 l 5.68}
        R5 {w 3 l 5.68}
        R6 {w 3 l 5.68}
        R15 {w 1 l 52.7}
    }
    variable gap 0.6            ;# between the diffusions of neighbouring islands in a row
    variable clear 0.75         ;# from a tap ring's centre line to the nearest device edge
    variable band_gap 1.5       ;# between the centre lines of facing rings
    variable half_width 59.4    ;# of the cell, where the rails and side pins end
    variable track 0.8          ;# metal 3 track pitch between the bands
    variable rows
    variable bodies
}

# DEVICE ROWS
# A row is a list of fingers {device gate left right}, each naming its gate and its two strips. A
# dummy is written =REF and takes REF's finger. Neighbours that share a strip net and a finger size are
# drawn by one generator instance, and "|" forces a new one. Fingers carry no ring of their own.
# Settings: anchor (left, centre or right end at x), gap, and part, the share of each device's width
# that the row holds.
proc bias::finger_pitch {l nf} {
    set half [expr {($nf > 1 ? max($l, 0.185) : $l) / 2.0 + 0.145}]
    return [expr {2 * ceil($half * 200 - 1e-6) / 200.0}]
}

# A generator cell, made once for each set of parameters
proc bias::cell_of {type params} {
    set key [list $type $params]
    if {![info exists ::shapes::gencell_of($key)]} {
        set ::shapes::gencell_of($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    }
    return $::shapes::gencell_of($key)
}

proc bias::total_width {device} {
    variable size
    set d [dict get $size $device]
    set m [expr {[dict exists $d m] ? [dict get $d m] : 1}]
    return [expr {double([dict get $d w]) * $m}]
}

proc bias::row {name type fingers x y {settings {}}} {
    variable size
    variable rows
    set settings [dict merge [dict create anchor left part 1 gap $::bias::gap] $settings]
    set anchor [dict get $settings anchor]
    set gap [dict get $settings gap]

    # finger sizes
    set count [dict create]
    foreach f $fingers {
        if {$f eq "|"} continue
        set device [lindex $f 0]
        if {[string index $device 0] ne "="} {dict incr count $device}
    }
    set list {}
    foreach f $fingers {
        if {$f eq "|"} {
            lappend list |
            continue
        }
        lassign $f device gate l_net r_net
        set ref [string trimleft $device =]
        set w [expr {[total_width $ref] / [dict get $count $ref] / [dict get $settings part]}]
        set l [dict get $size $ref l]
        lappend list [dict create device $device gate $gate left $l_net right $r_net w $w l $l]
    }

    # islands
    set islands {}
    set current {}
    foreach f $list {
        if {$f eq "|"} {
            if {$current ne {}} {lappend islands $current}
            set current {}
            continue
        }
        if {$current ne {}} {
            set last [lindex $current end]
            if {[dict get $last right] ne [dict get $f left] || [dict get $last w] != [dict get $f w] ||
                    [dict get $last l] != [dict get $f l]} {
                lappend islands $current
                set current {}
            }
        }
        lappend current $f
    }
    lappend islands $current

    # extent and anchor
    set width [expr {-$gap}]
    foreach island $islands {
        set first [lindex $island 0]
        set pitch [finger_pitch [dict get $first l] [llength $island]]
        set width [expr {$width + [llength $island] * $pitch + 0.29 + $gap}]
    }
    switch $anchor {
        centre {set x [expr {$x - $width / 2.0}]}
        right {set x [expr {$x - $width}]}
    }
    set left $x

    # placement
    set off [expr {[string match p* $type] ? 0.32 : 0.275}]
    set strips {}
    set placed {}
    set index 0
    foreach island $islands {
        set nf [llength $island]
        set first [lindex $island 0]
        set w [dict get $first w]
        set l [dict get $first l]
        set pitch [finger_pitch $l $nf]
        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set xc [expr {$x + $half}]
        set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [dict create w $w l $l nf $nf guard 0]]
        box values 0 0 0 0
        select cell [getcell [cell_of $type $params] child 0 0 parent [grid $xc] [grid $y]]
        identify ${name}_[incr index]

        # Short gates of several fingers have their contacts alternately at the bottom and the top.
        set alternate [expr {$nf > 1 && $l < 0.26}]
        set pad [expr {$l < 0.33 ? 0.145 : $l / 2.0 - 0.02}]
        for {set k 0} {$k < $nf} {incr k} {
            set f [lindex $island $k]
            set fx [expr {$xc + ($k - ($nf - 1) / 2.0) * $pitch}]
            dict set f x $fx
            dict set f pad $pad
            dict set f dy [expr {$w / 2.0 + $off}]
            dict set f top [expr {!$alternate || $k % 2 == 1}]
            dict set f bottom [expr {!$alternate || $k % 2 == 0}]
            lappend placed $f
            if {$k == 0} {lappend strips [list [expr {$fx - $pitch / 2.0}] [dict get $f left]]}
            lappend strips [list [expr {$fx + $pitch / 2.0}] [dict get $f right]]
        }
        set x [expr {$x + 2 * $half + $gap}]
    }
    set rows($name) [dict create type $type y $y left $left right [expr {$x - $gap}] \
        fingers $placed strips $strips]
    return [expr {$x - $gap}]
}

proc bias::rowval {name key} {
    variable rows
    return [dict get $rows($name) $key]
}

# x of every strip of a net
proc bias::strips {name net} {
    set xs {}
    foreach s [rowval $name strips] {
        if {[lindex $s 1] eq $net} {lappend xs [lindex $s 0]}
    }
    return $xs
}

# Fingers whose gate is on net
proc bias::gates {name net} {
    set list {}
    foreach f [rowval $name fingers] {
        if {[dict get $f gate] eq $net} {lappend list $f}
    }
    return $list
}

# Centre of a finger's gate contact on side 1 (top) or -1 (bottom)
proc bias::pad {name f side} {
    return [list [dict get $f x] [expr {[rowval $name y] + $side * [dict get $f dy]}]]
}

# Gate contacts of a net on one side joined in metal 1, reaching out to the x in reach. Only the
# listed devices' fingers take part when devices is given. The bar runs at the outermost contact,
# and narrower fingers reach it by a stub.
proc bias::bar {name net side {reach {}} {devices {}}} {
    set xs $reach
    set fingers {}
    set dy 0
    foreach f [gates $name $net] {
        if {![dict get $f [expr {$side > 0 ? "top" : "bottom"}]]} continue
        if {$devices ne {} && [dict get $f device] ni $devices} continue
        set pad [dict get $f pad]
        lappend xs [expr {[dict get $f x] - $pad}] [expr {[dict get $f x] + $pad}]
        lappend fingers $f
        set dy [expr {max($dy, [dict get $f dy])}]
    }
    set y [expr {[rowval $name y] + $side * $dy}]
    foreach f $fingers {
        if {[dict get $f dy] < $dy} {segment metal1 0.23 {*}[pad $name $f $side] [dict get $f x] $y}
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    return $y
}

# A strip carried in metal 1 into the gate bar above or below it, for a diode
proc bias::into_bar {name x bar_y} {
    rect metal1 [expr {$x - 0.115}] [rowval $name y] [expr {$x + 0.115}] $bar_y
}

# Vias on the strips of a net at height dy, joined by a metal 2 strap reaching out to the x in reach.
# Only strips from low to high take part.
proc bias::strap {name net dy {reach {}} {low -1e9} {high 1e9}} {
    set y [expr {[rowval $name y] + $dy}]
    set xs $reach
    foreach x [strips $name $net] {
        if {$x < $low || $x > $high} continue
        via1 $x $y
        lappend xs $x
    }
    segment metal2 0.32 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    return $y
}

# Metal 2 drops from points {x y} to height target, each ending on a via to the metal 1 there.
# Points closer than a via pitch share one wide drop.
proc bias::drop {points target} {
    set points [lsort -real -index 0 $points]
    set groups {}
    set group {}
    foreach p $points {
        if {$group ne {} && [x $p] - [x [lindex $group end]] > 0.6} {
            lappend groups $group
            set group {}
        }
        lappend group $p
    }
    if {$group ne {}} {lappend groups $group}
    foreach group $groups {
        set xs {}
        set ys [list $target]
        foreach p $group {
            via1 {*}$p
            foreach q $group {
                if {[y $q] == [y $p] && [x $q] > [x $p]} {
                    rect metal1 [x $p] [expr {[y $p] - 0.16}] [x $q] [expr {[y $p] + 0.16}]
                }
            }
            lappend xs [x $p]
            lappend ys [y $p]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
        rect metal2 $x1 $y1 $x2 $y2
        via1 [expr {($x1 + $x2) / 2.0}] $target
    }
}

# Supply strips of a net and the gates of its dummies, dropped to the rail at height target. The
# strips take their vias at dy. A dummy gate reaches a near rail in metal 1, or else through a via
# beyond its contact.
proc bias::supply {name net dy target} {
    set y [rowval $name y]
    set side [expr {$target > $y ? 1 : -1}]
    set points {}
    foreach x [strips $name $net] {
        lappend points [list $x [expr {$y + $dy}]]
    }
    foreach f [gates $name $net] {
        set toward $side
        if {![dict get $f [expr {$side > 0 ? "top" : "bottom"}]]} {set toward [expr {-$side}]}
        lassign [pad $name $f $toward] px py
        if {$toward == $side && abs($target - $py) < 1.2} {
            segment metal1 0.23 $px $py $px $target
            continue
        }
        set end [expr {$py + $toward * 0.45}]
        segment metal1 0.23 $px $py $px $end
        lappend points [list $px $end]
    }
    drop $points $target
}

# Metal 2 from (x, y1) to (x, y2) with a via at each end, to metal 1 at y1 and metal 3 at y2
proc bias::rise {x y1 y2} {
    via1 $x $y1
    segment metal2 0.32 $x $y1 $x $y2
    via2 $x $y2
}


# Metal 3 track from x1 to x2 at height y
proc bias::track {y x1 x2} {
    segment metal3 0.4 $x1 $y $x2 $y
}

# Metal 3 from (x, y1) down or up to (x, y2)
proc bias::wire {x y1 y2} {
    segment metal3 0.4 $x $y1 $x $y2
}

# A stub of metal 1 from a gate contact, turning dx aside at its end, where a via and metal 2 climb
# to metal 3 at height y2
proc bias::gate_out {name f side y2 {dx 0}} {
    lassign [pad $name $f $side] px py
    set end [expr {$py + $side * 0.45}]
    segment metal1 0.23 $px $py $px $end
    segment metal1 0.23 $px $end [expr {$px + $dx}] $end
    rise [expr {$px + $dx}] $end $y2
}

# Metal 2 from (x, y1) to (x, y2), with a via to metal 1 at each end
proc bias::link {x y1 y2} {
    via1 $x $y1
    segment metal2 0.32 $x $y1 $x $y2
    via1 $x $y2
}

# A net name on a metal shape at a point, for probes of inner nets
proc bias::name_net {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# RESISTORS
# A res_high_po body without a ring, placed by its centre. Orient 90 lays it along x.
proc bias::resistor_at {name ref x y {orient 0}} {
    variable size
    variable bodies
    set w [dict get $size $ref w]
    set l [dict get $size $ref l]
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
        [dict create w $w l $l nx 1 guard 0 wmin $w wmax $w]]
    box values 0 0 0 0
    select cell [getcell [cell_of res_high_po_1p41 $params] $orient child 0 0 parent [grid $x] [grid $y]]
    identify $name
    set bodies($name) [dict create x $x y $y w $w l $l orient $orient]
}

# End contact of a resistor on side 1 (top or right) or -1
proc bias::head {name side} {
    variable bodies
    set b $bodies($name)
    set reach [expr {$side * ([dict get $b l] / 2.0 + 1.0)}]
    if {[dict get $b orient] eq "90"} {
        return [list [expr {[dict get $b x] + $reach}] [dict get $b y]]
    }
    return [list [dict get $b x] [expr {[dict get $b y] + $reach}]]
}

# Half extent of a resistor's poly along its body
proc bias::body_reach {ref} {
    variable size
    return [expr {[dict get $size $ref l] / 2.0 + 2.08}]
}

# DAC REFERENCE DIODE
# M16 has the DAC unit's size and is drawn as the DAC draws its units: each unit alone on a row of
# rails, its source on the vdd rail below and gate and drain on the pb rail above. The 40 units stand
# five across with a ring of dummies, whose gate contact sits at the foot in the vdd rail.
proc bias::diode_array {bottom} {
    variable size
    set w [dict get $size M16 w]
    set l [dict get $size M16 l]
    set columns 5
    set units [expr {[total_width M16] / $w}]
    set rows [expr {round($units / $columns)}]
    if {$rows * $columns != $units} {error "M16 does not fill a $columns-column array"}
    set pitch_x [expr {$l + 2.2}]
    set pitch_y [expr {$w + 1.6}]
    set inner [expr {$w / 2.0 + 0.205}]
    set middle [expr {$w / 2.0 + 0.4}]
    set outer [expr {$w / 2.0 + 0.6}]
    set half_columns [expr {($columns + 1) / 2}]
    set strip [expr {$l / 2.0 + 0.145}]
    set x_ntap [expr {$half_columns * $pitch_x + $strip + 1.15}]
    set x_ptap [expr {$x_ntap + 2.2}]
    set y_ntap $bottom
    set y0 [expr {$y_ntap + 3.4}]
    set last [expr {$rows + 1}]
    set y_top [expr {$y0 + $last * $pitch_y}]

    # With its gate contact on one side only, the generator puts the channel 0.18 um off the cell's
    # centre, away from the contact.
    foreach {kind top_contact shift} {unit 1 0.18 dummy 0 -0.18} {
        set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
            [dict create w $w l $l nf 1 guard 0 topc $top_contact botc [expr {1 - $top_contact}]]]
        set cell($kind) [cell_of pfet_01v8 $params]
        set offset($kind) $shift
    }

    # units and dummies
    set count 0
    for {set r 0} {$r <= $last} {incr r} {
        set y [expr {$y0 + $r * $pitch_y}]
        for {set c -$half_columns} {$c <= $half_columns} {incr c} {
            set x [expr {$c * $pitch_x}]
            set kind [expr {$r == 0 || $r == $last || abs($c) == $half_columns ? "dummy" : "unit"}]
            box values 0 0 0 0
            select cell [getcell $cell($kind) child 0 0 parent [grid $x] [grid [expr {$y + $offset($kind)}]]]
            identify M16_[incr count]
            # A unit's drain climbs to the pb rail and joins its gate contact there.
            foreach side {-1 1} {
                set sx [expr {$x + $side * $strip}]
                if {$kind eq "unit" && $side > 0} {
                    set x1 [expr {$x + $l / 2.0 - 0.02}]
                    rect metal1 $x1 [expr {$y + $w / 2.0}] [expr {$sx + 0.115}] [expr {$y + $outer}]
                } else {
                    set x1 [expr {$sx - 0.115}]
                    rect metal1 $x1 [expr {$y - $outer}] [expr {$sx + 0.115}] [expr {$y - $w / 2.0}]
                }
            }
        }
        rect metal1 -$x_ntap [expr {$y - $outer}] $x_ntap [expr {$y - $inner}]
        if {$r > 0 && $r < $last} {
            set reach [expr {($half_columns - 1) * $pitch_x + $strip + 0.115}]
            rect metal1 -$reach [expr {$y + $inner}] $reach [expr {$y + $outer}]
        }
    }

    # pb riser down the middle column
    set y_low [expr {$y0 + $pitch_y + $middle}]
    set y_high [expr {$y0 + ($last - 1) * $pitch_y + $middle}]
    for {set r 1} {$r < $last} {incr r} {via1 0 [expr {$y0 + $r * $pitch_y + $middle}]}
    segment metal2 0.32 0 $y_low 0 $y_high

    # Well, taps between the columns and rings. The p ring's foot is the reference row's ring below.
    set y_nt [expr {$y_top + 3.4}]
    rect nwell [expr {-$x_ntap - 0.45}] [expr {$y_ntap - 0.45}] [expr {$x_ntap + 0.45}] [expr {$y_nt + 0.45}]
    tap_ring nsd nsc -$x_ntap $y_ntap $x_ntap $y_nt
    for {set c -$half_columns} {$c < $half_columns} {incr c} {
        set x [expr {($c + 0.5) * $pitch_x}]
        tap_strip nsd nsc [expr {$x - 0.3}] [expr {$y_ntap - 0.25}] [expr {$x + 0.3}] [expr {$y_nt + 0.25}] 0
        for {set r 0} {$r <= $last} {incr r} {
            square mcon $x [expr {$y0 + $r * $pitch_y - $middle}] 0.085
        }
    }
    set y_pt [expr {$y_nt + 2.2}]
    set foot [expr {$bottom - 2.2}]
    set x_end [expr {$x_ptap + 0.25}]
    tap_strip psd psc -$x_end [expr {$y_pt - 0.2}] $x_end [expr {$y_pt + 0.2}]
    foreach x [list -$x_ptap $x_ptap] {
        tap_strip psd psc [expr {$x - 0.2}] $foot [expr {$x + 0.2}] [expr {$y_pt + 0.25}]
    }
    return [dict create y_low $y_low x_ntap $x_ntap x_ptap $x_ptap link [expr {$y0 + 0.5 * $pitch_y}]]
}

# THE CELL
# Four bands stand on the vss rail: the n-channel rows with the resistors, the p-channel rows in one
# n-well, the reference row, and the DAC reference diode on top. Each band has one tap ring, and the
# reference row's ring also closes the array's p ring. A vss spine on the left joins the reference row
# to the rail, and a vdd spine on the right joins the array's well to the p band. Between the two lower bands, nets
# cross on metal 3 tracks, and each turns onto its track at a height that no other wire crosses.
proc bias::bias {cell} {
    variable size
    variable clear
    variable band_gap
    variable half_width
    variable track
    variable bodies
    array unset bodies
    start $cell

    # N BAND PLACEMENT
    set ring_x 58.2
    set y_nb 0.5
    set r_reach 0
    foreach name {R2 R3 R4 R5 R6} {set r_reach [expr {max($r_reach, [body_reach $name])}]}
    set r_w [dict get $size R2 w]
    set r_pitch [expr {$r_w + 0.48}]
    set y_r [expr {$y_nb + $clear + $r_reach}]
    set x_r [expr {-$ring_x + $clear + $r_w / 2.0}]
    # R2 stands next to the core, so that rs0 is short. The dummies take R2's size.
    set chain {RD1 R6 R5 R4 R3 R2 RD2}
    foreach name $chain {
        resistor_at $name [expr {[string match RD* $name] ? "R2" : $name}] $x_r $y_r
        set x_r [expr {$x_r + $r_pitch}]
    }
    set r_right [expr {$x_r - $r_pitch + $r_w / 2.0}]
    set y_15 [expr {$y_nb + $clear + [dict get $size R15 w] / 2.0}]
    set x_15 [expr {$r_right + 1.0 + [body_reach R15]}]
    resistor_at R15 R15 $x_15 $y_15 90

    set reach_u [expr {[dict get $size M7 w] / 2.0 + 0.44}]
    set y_u [expr {$y_15 + [dict get $size R15 w] / 2.0 + 0.8 + $reach_u}]
    set x [expr {$x_15 - [body_reach R15]}]
    # M1, M5, M6 and M7 keep the schematic's finger widths, because the core's ratio and the gate
    # voltages that other blocks copy depend on them.
    set x [row core nfet_01v8_lvt {
        {=M6 vss vss vss} | {M6 ncore rs0 pcore} | {M5 ncore ncore vss} | {M6 ncore pcore rs0} |
        {=M6 vss vss vss}
    } $x $y_u {gap 0.8}]
    set x [row startup_n nfet_01v8 {
        {M7 nbg nbg vss} | {M10 nbg kick vss} | {M11 kick pcore vss}
    } [expr {$x + 1.4}] $y_u]
    set x [row mirror_n nfet_01v8 {
        {=M1 vss vss vss} | {M12 nb vss vg3mir} | {M1 nb nb vss} | {M19 nb pc vss} | {=M1 vss vss vss}
    } [expr {$x + 1.4}] $y_u]
    row vg3_diode nfet_01v8 {{M15 vg3 vg3 vg3src}} [expr {$x_15 + [body_reach R15]}] $y_u {anchor right}
    set y_nt [expr {$y_r + $r_reach + $clear}]
    tap_ring psd psc -$ring_x $y_nb $ring_x $y_nt
    rect metal1 -$half_width 0 [expr {$ring_x + 0.25}] 1.0

    # P BAND PLACEMENT
    set y_pb [expr {$y_nt + $band_gap}]
    set pcore_w [expr {[total_width M3] / 4}]
    set y_p [expr {$y_pb + $clear + $pcore_w / 2.0 + 0.485}]
    set y_pt [expr {$y_p + $pcore_w / 2.0 + 0.485 + $clear}]
    row pcore pfet_01v8_lvt {
        {=M3 vdd vdd vdd} {M4 pcore vdd nbg} {M4 pcore nbg vdd} {M2 pcore vdd ncore} {M2 pcore ncore vdd}
        {M3 pcore vdd pcore} {M3 pcore pcore vdd} {M3 pcore vdd pcore} {M3 pcore pcore vdd}
        {M2 pcore vdd ncore} {M2 pcore ncore vdd} {M4 pcore vdd nbg} {M4 pcore nbg vdd} {=M3 vdd vdd vdd}
    } [expr {-$ring_x + $clear}] $y_p
    set y_l [expr {$y_pb + $clear + [dict get $size M8 w] / 2.0 + 0.485}]
    set y_v [expr {$y_pt - $clear - [total_width M13] / 8.0 - 0.485}]
    set x_mid [expr {[rowval pcore right] + 3.0}]
    row kick_p pfet_01v8 {{M9 vss kick kick1} {M8 vss kick1 vdd}} $x_mid $y_l  ;# in vdd's well
    set x [row vg3_mirror pfet_01v8_lvt {
        {=M13 vdd vdd vdd} {M13 vg3mir vdd vg3mir} {M13 vg3mir vg3mir vdd} {M14 vg3mir vdd vg3}
        {M14 vg3mir vg3 vdd} {M14 vg3mir vdd vg3} {M14 vg3mir vg3 vdd} {M13 vg3mir vdd vg3mir}
        {M13 vg3mir vg3mir vdd} {=M13 vdd vdd vdd}
    } $x_mid $y_v]
    row pc_diode pfet_01v8_lvt {{M18 pc pc vdd}} [expr {$x + 1.4}] $y_v
    row pgate pfet_01v8_lvt {
        {=MR vdd vdd vdd} | {M21 pgate nb vdd} {MR pgate vdd pgate} {MR pgate pgate vdd} {M21 pgate vdd nb} |
        {=MR vdd vdd vdd}
    } [expr {$ring_x - $clear}] $y_p {anchor right}
    rect nwell [expr {-$ring_x - 0.43}] [expr {$y_pb - 0.43}] [expr {$ring_x + 0.43}] [expr {$y_pt + 0.43}]
    tap_ring nsd nsc -$ring_x $y_pb $ring_x $y_pt
    rect metal1 -$half_width [expr {$y_pb - 0.3}] [expr {$ring_x + 0.25}] [expr {$y_pb + 0.3}]

    # REFERENCE ROW PLACEMENT
    # A 40 um finger would stand more than 15 um from any tap, so the row is folded into two halves
    # of 20 um with a tap strip between them. Each half holds the same fingers.
    set y_db [expr {$y_pt + $band_gap}]
    set half_w [expr {[total_width MND] / 8.0}]
    set reach [expr {$half_w / 2.0 + 0.44 + $clear}]
    set y_d1 [expr {$y_db + $reach}]
    set y_dm [expr {$y_d1 + $reach}]
    set y_d2 [expr {$y_dm + $reach}]
    set y_dt [expr {$y_d2 + $reach}]
    set fingers {{=MND vss vss vss}}
    foreach name {MND M20 M17 M17 M20 MND} net {ibias pgate pb pb pgate ibias} {
        lappend fingers [list $name ibias vss $net] [list $name ibias $net vss]
    }
    lappend fingers {=MND vss vss vss}
    row ref_low nfet_01v8 $fingers 0 $y_d1 {anchor centre part 2}
    row ref_high nfet_01v8 $fingers 0 $y_d2 {anchor centre part 2}
    set ref_x [expr {[rowval ref_low right] + 0.6}]
    tap_ring psd psc -$ref_x $y_db $ref_x $y_dt
    tap_strip psd psc [expr {-$ref_x - 0.25}] [expr {$y_dm - 0.2}] [expr {$ref_x + 0.25}] [expr {$y_dm + 0.2}]

    # DAC REFERENCE DIODE
    set array [diode_array [expr {$y_dt + 2.2}]]
    # The array's p ring stands on the reference row's ring, and li and metal 1 bridge the joint.
    foreach side {-1 1} {
        set x [expr {$side * [dict get $array x_ptap]}]
        rect locali [expr {$x - 0.085}] [expr {$y_dt - 0.085}] [expr {$x + 0.085}] [expr {$y_dt + 0.7}]
        rect metal1 [expr {$x - 0.2}] [expr {$y_dt - 0.2}] [expr {$x + 0.2}] [expr {$y_dt + 0.7}]
    }

    # TRACKS BETWEEN THE BANDS
    set t [expr {$y_u + $reach_u + 0.75}]
    foreach net {ncore pcore nbg kick} k {0 1 2 3} {set y_t($net) [expr {$t + $k * $track}]}
    foreach net {vg3 nb pc vg3mir} k {0 1 2 3} {set y_t($net) [expr {$t + $k * $track}]}

    # REFERENCE ROW
    # Both halves take their sources to the middle strip and their gate bar on the outer side. The
    # drains of both halves meet on metal 3 risers, pb's on the metal 4 line down the middle.
    set pgate_in [dict get [lindex [gates pgate pgate] 0] x]
    set x_ib [tcl::mathfunc::max {*}[strips ref_low ibias]]
    foreach name {ref_low ref_high} side {-1 1} {
        supply $name vss [expr {-$side * ($half_w / 2.0 - 0.8)}] $y_dm
        set bar_y [bar $name ibias $side]
        set s_ib [strap $name ibias [expr {$side * ($half_w / 2.0 - 1.5)}]]
        set s_pg [strap $name pgate [expr {$side * ($half_w / 2.0 - 3.0)}] [list $pgate_in]]
        set s_pb [strap $name pb [expr {$side * ($half_w / 2.0 - 4.5)}]]
        set x_f [dict get [lindex [rowval $name fingers] 2] x]
        segment metal2 0.32 $x_f $s_ib $x_f $bar_y
        via1 $x_f $bar_y
        via2 $x_ib $s_ib
        via2 $pgate_in $s_pg
        jump 0 $s_pb
        set y_ibr($side) $s_ib
        set y_pg($side) $s_pg
    }

    # P BAND: NB MIRROR
    # ibias comes down from the reference row beside MR and M21 and leaves for the pin above them.
    set bar_pg [bar pgate pgate 1]
    set x_mr [lindex [strips pgate pgate] 0]
    link $x_mr [expr {$y_p + 1.2}] $bar_pg
    set y_ib [expr {$y_p + 1.2}]
    wire $x_ib $y_ibr(1) $y_ib
    track $y_ib $x_ib [expr {$half_width - 0.2}]
    stack $pgate_in $bar_pg
    wire $pgate_in $y_pg(1) $bar_pg
    set high [tcl::mathfunc::max {*}[strips pgate nb]]
    set y_nbs [strap pgate nb 0.2]
    via2 $high $y_nbs
    wire $high $y_nbs $y_t(nb)
    supply pgate vdd -1.6 $y_pb

    # P BAND: CORE MIRROR
    set bar_pc [bar pcore pcore 1]
    set s_pc [strap pcore pcore 1.6]
    set x_6 [lindex [strips pcore pcore] 0]
    segment metal2 0.32 $x_6 $s_pc $x_6 $bar_pc
    via1 $x_6 $bar_pc
    set s_nc [strap pcore ncore 0.5]
    set s_ng [strap pcore nbg -0.6]
    supply pcore vdd -1.8 $y_pb
    # nbg leaves for the pin on the left and for the start-up on the right.
    lassign [strips pcore nbg] x_ng1 x_ng2
    set x_nc1 [lindex [strips pcore ncore] 0]
    set x_pc2 [lindex [strips pcore pcore] 1]
    foreach {x y net} [list $x_ng2 $s_ng nbg $x_nc1 $s_nc ncore $x_pc2 $s_pc pcore] {
        via2 $x $y
        set exit($net) $x
    }
    via2 $x_ng1 $s_ng
    track $s_ng [expr {0.2 - $half_width}] $x_ng1
    wire $x_ng2 $s_ng $y_t(nbg)
    wire $x_nc1 $s_nc $y_t(ncore)
    wire $x_pc2 $s_pc $y_t(pcore)

    # P BAND: START-UP PULL-UPS, VG3 MIRROR AND PC DIODE
    set x_kick [lindex [strips kick_p kick] 0]
    stack $x_kick $y_l
    wire $x_kick $y_l $y_t(kick)
    supply kick_p vdd 0 $y_pb
    set bar_ss [bar kick_p vss -1]
    set x_ss [dict get [lindex [rowval kick_p fingers] 0] x]
    link $x_ss $bar_ss $y_nt

    set bar_vm [bar vg3_mirror vg3mir 1]
    foreach x [strips vg3_mirror vg3mir] {into_bar vg3_mirror $x $bar_vm}
    supply vg3_mirror vdd 0.2 $y_pt
    set y_s [expr {$y_v - 1.5}]
    set vg3_x [strips vg3_mirror vg3]
    foreach x $vg3_x {link $x [expr {$y_v - 0.2}] $y_s}
    segment metal2 0.32 [lindex $vg3_x 0] $y_s [lindex $vg3_x end] $y_s
    set x_vg3 [lindex $vg3_x 0]
    via2 $x_vg3 $y_s
    wire $x_vg3 $y_s $y_t(vg3)
    set x_vm [dict get [lindex [gates vg3_mirror vg3mir] end] x]
    stack $x_vm $bar_vm
    wire $x_vm $bar_vm $y_t(vg3mir)

    set x_pcd [lindex [strips pc_diode pc] 0]
    set bar_pcd [bar pc_diode pc 1 [list [expr {$x_pcd - 0.115}]]]
    into_bar pc_diode $x_pcd $bar_pcd
    supply pc_diode vdd 0 $y_pt
    set x_pcg [dict get [lindex [gates pc_diode pc] 0] x]
    stack $x_pcg $bar_pcd
    wire $x_pcg $bar_pcd $y_t(pc)

    # N BAND: CONSTANT-GM CORE
    set bar_nc [bar core ncore 1]
    foreach f [rowval core fingers] {
        segment metal1 0.23 {*}[pad core $f -1] [expr {[dict get $f x] + 0.2}] [y [pad core $f -1]]
        segment metal1 0.23 {*}[pad core $f -1] [expr {[dict get $f x] - 0.2}] [y [pad core $f -1]]
    }
    into_bar core [lindex [strips core ncore] 0] $bar_nc
    set x_rs [expr {[rowval core left] - 0.5}]
    set s_rs [strap core rs0 -0.5 [list $x_rs]]
    foreach x [strips core pcore] {rise $x [expr {$y_u + 0.5}] $y_t(pcore)}
    supply core vss 0.5 $y_nt
    set x_m5 [lindex [strips core vss] 2]
    set x_out [expr {$x_m5 + 0.545}]
    rise $x_out $bar_nc $y_t(ncore)
    set rs0 [head R2 1]
    segment metal2 0.32 $x_rs $s_rs $x_rs [y $rs0]
    segment metal2 0.32 $x_rs [y $rs0] {*}$rs0
    via1 {*}$rs0
    track $y_t(ncore) $exit(ncore) $x_out
    track $y_t(pcore) $exit(pcore) [lindex [strips startup_n pcore] 0]

    # RESISTOR CHAIN
    # The chain zigzags from R6 at vss to R2 at rs0, and the dummies tie both ends to vss.
    foreach {a b side} {R6 R5 1 R5 R4 -1 R4 R3 1 R3 R2 -1} {
        lassign [head $a $side] x1 y1
        lassign [head $b $side] x2 y2
        rect metal1 $x1 [expr {$y1 - 0.5}] $x2 [expr {$y1 + 0.5}]
    }
    foreach {name side} {RD1 -1 RD1 1 RD2 -1 RD2 1 R6 -1} {
        lassign [head $name $side] hx hy
        set to [expr {$side > 0 ? $y_nt : $y_nb}]
        rect metal1 [expr {$hx - 0.5}] $hy [expr {$hx + 0.5}] $to
    }
    lassign [head R15 -1] hx hy
    rect metal1 [expr {$hx - 0.4}] $y_nb [expr {$hx + 0.4}] $hy

    # N BAND: START-UP
    set x_m7 [lindex [strips startup_n nbg] 0]
    set bar_ng [bar startup_n nbg 1 [list [expr {$x_m7 - 0.115}]] {M7}]
    into_bar startup_n $x_m7 $bar_ng
    rise $x_m7 $bar_ng $y_t(nbg)
    set m10 [lindex [gates startup_n nbg] end]
    gate_out startup_n $m10 1 $y_t(nbg)
    set x_k [lindex [strips startup_n kick] 0]
    rise $x_k $y_u $y_t(kick)
    set m11 [lindex [gates startup_n kick] 0]
    gate_out startup_n $m11 1 $y_t(kick) 0.6
    rise [lindex [strips startup_n pcore] 0] $y_u $y_t(pcore)
    supply startup_n vss -0.2 $y_nb
    track $y_t(nbg) $exit(nbg) [dict get $m10 x]
    set kick [list $x_kick $x_k [expr {[dict get $m11 x] + 0.6}]]
    track $y_t(kick) [tcl::mathfunc::min {*}$kick] [tcl::mathfunc::max {*}$kick]

    # N BAND: REFERENCE MIRROR AND VG3 DIODE
    set m1 [strips mirror_n nb]
    set bar_nb [bar mirror_n nb 1 [list [expr {[lindex $m1 0] - 0.115}] [expr {[lindex $m1 end] + 0.115}]]]
    foreach x $m1 {into_bar mirror_n $x $bar_nb}
    set vm [strips mirror_n vg3mir]
    foreach x $vm {rise $x $y_u $y_t(vg3mir)}
    set x_pcs [lindex [strips mirror_n pc] 0]
    rise $x_pcs $y_u $y_t(pc)
    set x_nbo [dict get [lindex [gates mirror_n nb] end] x]
    rise $x_nbo $bar_nb $y_t(nb)
    supply mirror_n vss -0.2 $y_nb
    track $y_t(vg3mir) [tcl::mathfunc::min $x_vm {*}$vm] [tcl::mathfunc::max $x_vm {*}$vm]
    track $y_t(nb) $x_nbo $high

    set x_15d [lindex [strips vg3_diode vg3] 0]
    set bar_15 [bar vg3_diode vg3 1 [list [expr {$x_15d - 0.115}]]]
    into_bar vg3_diode $x_15d $bar_15
    rise $x_15d $bar_15 $y_t(vg3)
    set src [head R15 1]
    link [lindex [strips vg3_diode vg3src] 0] [expr {$y_u - 0.4}] [y $src]
    segment metal2 0.32 [lindex [strips vg3_diode vg3src] 0] [y $src] {*}$src
    via1 {*}$src

    # PINS AT THE FOOT
    # The bias pins leave near the middle of the foot, away from the amplifier column on the left.
    set x_pb 0
    set x_pc 6.0
    set x_nbp 10.0
    set x_vg3p 14.0
    track $y_t(vg3) $x_vg3 $x_15d
    track $y_t(pc) [tcl::mathfunc::min $x_pcs $x_pcg] [tcl::mathfunc::max $x_pc $x_pcg]
    foreach x [list $x_pc $x_nbp $x_vg3p] net {pc nb vg3} {
        via3 $x $y_t($net)
        segment metal4 0.4 $x 0.2 $x $y_t($net)
    }
    via1 0 [dict get $array y_low]
    jump 0 [dict get $array y_low]
    segment metal4 0.4 0 0.2 0 [dict get $array y_low]

    # SUPPLY SPINES
    set x_s [expr {-$ref_x}]
    link $x_s $y_nb $y_db
    segment metal2 0.6 $x_s $y_nb $x_s $y_db
    rect metal1 [expr {$ring_x - 0.2}] [expr {$y_pt - 0.2}] [expr {$ref_x + 0.2}] [expr {$y_pt + 0.2}]
    set link_y [dict get $array link]
    via1 $ref_x $y_pt
    via1 [dict get $array x_ntap] $link_y
    segment metal2 0.6 $ref_x $y_pt $ref_x $link_y
    segment metal2 0.32 [dict get $array x_ntap] $link_y $ref_x $link_y

    # INNER NET NAMES
    name_net ncore metal3 [expr {$x_out - 0.5}] $y_t(ncore)
    name_net pcore metal3 [expr {$x_pc2 + 1.0}] $y_t(pcore)
    name_net kick metal3 [expr {$x_kick + 1.0}] $y_t(kick)
    name_net rs0 metal2 $x_rs [expr {[y $rs0] - 1.0}]

    # PORTS
    set edge $half_width
    pin ibias metal3 [expr {$edge - 0.4}] [expr {$y_ib - 0.2}] $edge [expr {$y_ib + 0.2}]
    foreach net {nb pb pc vg3} x [list $x_nbp $x_pb $x_pc $x_vg3p] {
        pin $net metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    }
    pin nbg metal3 -$edge [expr {$s_ng - 0.2}] [expr {0.4 - $edge}] [expr {$s_ng + 0.2}]
    pin vdd metal1 -$edge [expr {$y_pb - 0.3}] [expr {1.0 - $edge}] [expr {$y_pb + 0.3}]
    pin vss metal1 -$edge 0 [expr {1.0 - $edge}] 1.0
    save $cell
}

# STANDALONE RUN
if {![info exists ::sylrx_top]} {
    bias::bias bias
    bias::write bias
    quit -noprompt
}
