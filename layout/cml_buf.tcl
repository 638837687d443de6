source [file join [file dirname [info script]] shapes.tcl]
namespace eval cml {namespace import ::shapes::*}

# DEVICE SIZES
# Transistor widths are totals over the fingers, as in the schematic, and m counts the resistor units.
# cml2cmos.tcl sources this file, so every name stays in namespace cml.
namespace eval cml {
    variable buffer_size {
        M1 {w 40 l 0.15 nf 8}
        M2 {w 40 l 0.15 nf 8}
        M3 {w 180 l 0.5 nf 18}
        R1 {w 1 l 1.14 m 3}
        R2 {w 1 l 1.14 m 6}
        R3 {w 1 l 1.14 m 6}
    }
    variable pin_x 11.5         ;# signal risers, at the same x in every block of the column
    variable half_width 13.5    ;# at least, as the LA stages below
    variable rail 2.0           ;# height of the supply rails
    variable gap 1.2            ;# between neighbouring guard rings
    variable track 0.8          ;# between the metal 3 lines of a pair of nodes
}

# RESISTOR ROWS
# Units of the load row, left to right: R1 in the middle, R2 and R3 alternating outwards from it,
# and a dummy (D) at each end
proc cml::load_row {size} {
    foreach name {R1 R2 R3} {set m($name) [dict get $size $name m]}
    if {$m(R2) != $m(R3) || $m(R2) % 2 || $m(R1) % 2 == 0} {
        error "the load row needs R2 and R3 equal and even, and R1 odd"
    }
    set half {}
    for {set i 0} {$i < $m(R2)} {incr i 2} {
        set half [linsert $half 0 R3 R2]
    }
    set center [lrepeat $m(R1) R1]
    return [list D {*}$half {*}$center {*}[lreverse $half] D]
}

# A row of count units in one guard ring, and the pitch of its units
proc cml::resistor_row {name size count options} {
    resistor ${name}_unit $size
    resistor $name $size 0 [dict merge $options [dict create nx $count]]
    return [expr {2 * ([value $name hx] - [value ${name}_unit hx]) / ($count - 1)}]
}

# End contact of unit i of a row, on side 1 or -1
proc cml::unit_end {name count pitch i side} {
    return [at $name [expr {($i - ($count - 1) / 2.0) * $pitch}] [expr {$side * ([value $name l] / 2.0 + 1.0)}]]
}

# THE BUFFER
# Three rows stand on the vss rail: the tail sink M3 on the axis, the pair as M1 M2 M2 M1 with the
# tail node in the middle, and the 15 load units with a dummy at each end. The inputs rise at pin_x
# from the bottom edge to two metal 3 lines under the pair, and the outputs leave two lines over the
# pair for the top edge at the same x. Each line reaches as far across the axis as its mirror image
# does, so that both sides carry the same metal.
proc cml::cml_buf {cell} {
    variable buffer_size
    variable pin_x
    variable half_width
    variable rail
    variable gap
    variable track
    set size $buffer_size
    start $cell

    # DEVICES
    # Each pair device is two generator cells with half its fingers, which LVS merges. Sources are
    # on the even strips and drains on the odd ones throughout. Metal 1 covers only the lower 40 % of
    # a source strip and the upper 40 % of a drain strip, where the straps land, because full strips
    # side by side put 6.7 fF between each output and the tail (3.1 fF with the cover).
    set cover {viagt 100 viagb 100 viasrc -40 viadrn +40}
    foreach name {M1 M2} {
        set half [dict merge [dict get $size $name] [dict create \
            w [expr {[dict get $size $name w] / 2.0}] nf [expr {[dict get $size $name nf] / 2}]]]
        foreach copy {a b} {
            fet $name$copy nfet_01v8_lvt $half 0 $cover
        }
    }
    nfet M3 [dict get $size M3] 0 $cover

    # The load units are one generator row, so R2 and R3 must have R1's size.
    set row [load_row $size]
    set count [llength $row]
    set unit [dict remove [dict get $size R1] m]
    foreach name {R2 R3} {
        if {[dict remove [dict get $size $name] m] ne $unit} {
            error "$name differs in size from R1, and the load row has one size"
        }
    }
    set pitch_r [resistor_row R $unit $count {viagb 100}]

    # PLACEMENT
    put M3 0 [expr {$rail - 0.1 + [value M3 hy]}]
    set inn_y [expr {[top M3] + 0.7}]
    set inp_y [expr {$inn_y + $track}]
    set y_pair [expr {$inp_y + 0.6 + [value M1a hy]}]
    set x_inner [expr {[value M1a hx] + $gap / 2.0}]
    set x_outer [expr {3 * [value M1a hx] + 1.5 * $gap}]
    put M1a -$x_outer $y_pair
    put M2a -$x_inner $y_pair
    put M2b $x_inner $y_pair
    put M1b $x_outer $y_pair
    set outp_y [expr {[top M1a] + 0.7}]
    set outn_y [expr {$outp_y + $track}]
    put R 0 [expr {$outn_y + 0.6 + [value R hy]}]
    set edge [expr {max($half_width, [right R] + 0.6)}]
    set vdd_bottom [expr {[top R] + 0.6}]
    set vdd_top [expr {$vdd_bottom + $rail}]

    # SUPPLY RAILS
    # vdd is on metal 2, so that a block stacked above can put its metal 1 vss rail against it.
    rect metal1 -$edge 0 $edge $rail
    rect metal2 -$edge $vdd_bottom $edge $vdd_top

    # The rings reach vss through each other, the sink's ring through the rail.
    foreach name {M1a M2a M2b M1b} {
        set x [value $name x]
        rect metal1 [expr {$x - 0.4}] [expr {[top M3] - 0.1}] [expr {$x + 0.4}] [expr {[bottom $name] + 0.1}]
        rect metal1 [expr {$x - 0.4}] [expr {[top $name] - 0.1}] [expr {$x + 0.4}] [expr {[bottom R] + 0.1}]
    }

    # SINK
    # Sources drop to the rail on metal 2, and the drains carry the tail node on a strap near the top.
    set nf [value M3 nf]
    set sink_dy [expr {1.5 - [value M3 w] / 2.0}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set point [strip M3 $k $sink_dy]
        via1 {*}$point
        via1 [x $point] [bottom M3]
        segment metal2 0.32 {*}$point [x $point] [bottom M3]
    }
    set tail_dy [expr {[value M3 w] / 2.0 - 1.5}]
    strap M3 1 $tail_dy
    set tail_y [y [strip M3 1 $tail_dy]]
    segment metal2 0.6 [x [strip M3 1]] $tail_y [x [strip M3 [expr {$nf - 1}]]] $tail_y

    # Gate to nb, on metal 2 past the inn riser to the right edge
    gate_bar M3 1
    set nb_y [y [gate M3 0 1]]
    set nb_x [expr {[right M3] + $gap / 2.0}]
    segment metal1 0.23 {*}[gate M3 [expr {$nf - 1}] 1] $nb_x $nb_y
    via1 $nb_x $nb_y
    segment metal2 0.32 $nb_x $nb_y [expr {$edge - 0.2}] $nb_y
    via2 [expr {$edge - 0.2}] $nb_y

    # PAIR SOURCES AND TAIL
    # The sources of all four devices share one strap low in the row, which the tail reaches on the axis.
    set source_dy -1.5
    set drain_dy 1.5
    foreach name {M1a M2a M2b M1b} {
        strap $name 0 $source_dy
        strap $name 1 $drain_dy
    }
    set source_y [y [strip M1a 0 $source_dy]]
    segment metal2 0.5 [x [strip M1a 0]] $source_y [x [strip M1b [value M1b nf]]] $source_y
    segment metal2 0.8 0 $tail_y 0 $source_y

    # PAIR GATES
    # Every device joins its two gate rows just outside its ring, on the side away from the axis,
    # and takes them down to its input line from the lower row.
    foreach name {M1a M2a M2b M1b} side {-1 -1 1 1} line [list $inp_y $inn_y $inn_y $inp_y] {
        gate_bar $name 1
        gate_bar $name -1
        set join [expr {$side < 0 ? [left $name] - $gap / 2.0 : [right $name] + $gap / 2.0}]
        set last [expr {[value $name nf] - 1}]
        foreach level {1 -1} {
            set first [first_gate $name $level]
            set end [gate $name [expr {$side < 0 ? $first : $last - ($last - $first) % 2}] $level]
            segment metal1 0.23 {*}$end $join [y $end]
        }
        set low [y [gate $name 0 -1]]
        segment metal1 0.23 $join $low $join [y [gate $name 0 1]]
        via1 $join $low
        segment metal2 0.32 $join $low $join $line
        via2 $join $line
        dict set join_x $name $join
    }

    # INPUT LINES AND RISERS
    set reach [dict get $join_x M1b]
    segment metal3 0.4 -$reach $inn_y $pin_x $inn_y
    segment metal3 0.4 -$pin_x $inp_y $reach $inp_y
    rect metal3 [expr {-$pin_x - 0.2}] 0 [expr {0.2 - $pin_x}] [expr {$inp_y + 0.2}]
    rect metal3 [expr {$pin_x - 0.2}] 0 [expr {$pin_x + 0.2}] [expr {$inn_y + 0.2}]

    # PAIR DRAINS
    # Each device leaves from its outer drain strip for its output line.
    foreach name {M1a M2a M2b M1b} k {1 1 3 3} line [list $outn_y $outp_y $outp_y $outn_y] {
        set x [x [strip $name $k]]
        segment metal2 0.32 $x [y [strip $name $k $drain_dy]] $x $line
        via2 $x $line
        dict set exit_x $name $x
    }

    # OUTPUT LINES AND RISERS
    # The risers climb over the load row and join its output tracks on the way.
    set reach [dict get $exit_x M1b]
    segment metal3 0.4 -$reach $outn_y $pin_x $outn_y
    segment metal3 0.4 -$pin_x $outp_y $reach $outp_y
    rect metal3 [expr {-$pin_x - 0.2}] [expr {$outp_y - 0.2}] [expr {0.2 - $pin_x}] $vdd_top
    rect metal3 [expr {$pin_x - 0.2}] [expr {$outn_y - 0.2}] [expr {$pin_x + 0.2}] $vdd_top

    # LOAD ROW
    # Every unit's lower end is node top, on one metal 2 track. The upper ends of R3 and R2 join the
    # outp and outn tracks, which run the whole row, and R1 rises to the vdd rail on metal 1. Each
    # dummy is shorted end to end down to the ring. The ring's sides carry no metal 1, because a
    # ring with metal 1 on two adjacent sides gets mcon errors at the corner.
    set top_y [y [unit_end R $count $pitch_r 0 -1]]
    set upper_y [y [unit_end R $count $pitch_r 0 1]]
    set track_y [dict create R3 [expr {$upper_y - 0.45}] R2 [expr {$upper_y + 0.45}]]
    set first [unit_end R $count $pitch_r 1 -1]
    set last [unit_end R $count $pitch_r [expr {$count - 2}] -1]
    segment metal2 0.5 [x $first] $top_y [x $last] $top_y
    foreach name {R3 R2} {
        segment metal2 0.4 -$pin_x [dict get $track_y $name] $pin_x [dict get $track_y $name]
    }
    via2 -$pin_x [dict get $track_y R3]
    via2 $pin_x [dict get $track_y R2]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $row $i]
        set lower [unit_end R $count $pitch_r $i -1]
        set upper [unit_end R $count $pitch_r $i 1]
        switch $name {
            D {
                rect metal1 [expr {[x $upper] - 0.45}] [expr {[bottom R] - 0.1}] [expr {[x $upper] + 0.45}] [y $upper]
            }
            R1 {
                via1 {*}$lower
                rect metal1 [expr {[x $upper] - 0.45}] [y $upper] [expr {[x $upper] + 0.45}] [expr {$vdd_bottom + 0.9}]
                foreach dy {0.3 0.7} {
                    via1 [x $upper] [expr {$vdd_bottom + $dy}]
                }
            }
            default {
                via1 {*}$lower
                via1 [x $upper] [dict get $track_y $name]
            }
        }
    }

    # PINS
    pin inp metal3 [expr {-$pin_x - 0.2}] 0 [expr {0.2 - $pin_x}] 0.4
    pin inn metal3 [expr {$pin_x - 0.2}] 0 [expr {$pin_x + 0.2}] 0.4
    pin outp metal3 [expr {-$pin_x - 0.2}] [expr {$vdd_top - 0.4}] [expr {0.2 - $pin_x}] $vdd_top
    pin outn metal3 [expr {$pin_x - 0.2}] [expr {$vdd_top - 0.4}] [expr {$pin_x + 0.2}] $vdd_top
    pin nb metal3 [expr {$edge - 0.7}] [expr {$nb_y - 0.2}] $edge [expr {$nb_y + 0.2}]
    pin vdd metal2 -$edge $vdd_bottom $edge $vdd_top
    pin vss metal1 -$edge 0 $edge $rail

    save $cell
}

# STANDALONE RUN
if {![info exists ::sylrx_top]} {
    cml::cml_buf cml_buf
    cml::write cml_buf
    quit -noprompt
}
