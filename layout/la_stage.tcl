source [file join [file dirname [info script]] shapes.tcl]
namespace eval la {namespace import ::shapes::*}

# DEVICE SIZES
# Transistor widths are totals over the fingers, as in the schematic. la_input.tcl sources this file
# for the drawing, so every name stays in namespace la.
namespace eval la {
    variable stage_size {
        R1 {w 3 l 5.1}
        R2 {w 3 l 5.1}
        M1 {w 30 l 0.2 nf 6}
        M2 {w 30 l 0.2 nf 6}
        M3 {w 100 l 0.5 nf 10}
    }
    variable pin_x 6.7              ;# signal risers, at the same x in every block of the column
    variable half_width 12.0        ;# at least, for the loads
    variable gap 0.8                ;# between the rings of the pair
    variable load_gap 0.9           ;# between the loads' rings, for their implants (0.38 um apart)
    variable track 1.6              ;# pitch of the lines of a pair of nodes, wide for their coupling
}

# Two metal 3 lines that change tracks at the centre line. The first node comes from its riser at
# -pin_x on track one and jumps on metal 4 to track two, which it follows to reach. The second node
# runs from -other_reach on track two to its riser at pin_x on track one, and changes tracks on
# metal 3.
proc la::crossing {one two reach other_reach} {
    variable pin_x
    set step 0.8
    segment metal3 0.4 -$pin_x $one -$step $one
    via3 -$step $one
    segment metal4 0.4 -$step $one $step $one
    segment metal4 0.4 $step $one $step $two
    via3 $step $two
    segment metal3 0.4 $step $two $reach $two
    segment metal3 0.4 -$other_reach $two 0 $two
    segment metal3 0.4 0 $two 0 $one
    segment metal3 0.4 0 $one $pin_x $one
}

# Metal 1 tabs on the unused contacts of the top row, which alone are too small for met1.6. They point
# away from the drains. The row stays, because the generator moves a device without it off the centre
# of its ring, where the helpers of shapes.tcl expect it.
proc la::tabs {name} {
    set step [expr {[value $name l] < 0.26 ? 2 : 1}]
    for {set i [first_gate $name 1]} {$i < [value $name nf]} {incr i $step} {
        lassign [gate $name $i 1] x y
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.185}]
    }
}

# Poly under the bottom row of a device with gates shorter than 0.26 um, whose generator puts every
# other contact in the top row. It joins all fingers to the bottom contacts.
proc la::poly_bar {name} {
    set nf [value $name nf]
    set last [expr {$nf - 1 - ($nf - 1) % 2}]
    set gate_y [y [gate $name 0 -1]]
    rect poly [expr {[x [gate $name 0 -1]] - 0.165}] [expr {$gate_y - 0.315}] \
        [expr {[x [gate $name $last -1]] + 0.165}] [expr {$gate_y - 0.115}]
    set end [expr {[value $name y] - [value $name w] / 2.0 - 0.1}]
    set half [expr {[value $name l] / 2.0}]
    for {set i 1} {$i < $nf} {incr i 2} {
        set x [x [gate $name $i -1]]
        rect poly [expr {$x - $half}] [expr {$gate_y - 0.215}] [expr {$x + $half}] $end
    }
}

# THE STAGE
# The tail sink stands on the vss rail on the centre line, the pair above it and the loads above the
# pair, lying on their side with their output ends toward the centre line. Upright, they made the
# output risers 7 um longer and put 0.45 fF more on each output. The pair is split A B B A with M1
# outside, and every half has its source strips toward the centre. The inputs rise at pin_x from the
# bottom edge to a pair of lines under the pair, and the outputs leave a pair of lines over it for the
# top edge at the same x. Each pair of lines crosses over at the centre, so that each node runs on the
# upper track on one side and on the lower track on the other, as its mirror image does. The risers
# take the track nearer the pair at the inputs and the one nearer the loads at the outputs, and each
# line ends at the last contact of its own node.
# With C1 to C4 in the sizes, every MIM sits on a riser, which is its bottom plate, and its top plate
# reaches the line of the other node on metal 4. The output MIMs take a band of their own under the
# loads.
proc la::stage {cell size} {
    variable pin_x
    variable half_width
    variable gap
    variable load_gap
    variable track
    start $cell
    set mims [dict exists $size C1]
    set contact_x [expr {$pin_x - 0.75}]    ;# MIM contacts, their lines end 0.35 um short of the risers

    # DEVICES
    # A half of the pair whose fingers are odd in number has its drains on the even strips left of
    # the centre, so that its outer end is a source strip as on the right. The kit's generator takes the
    # even strips for drains, and its coverage of +40 keeps metal 1 on the lower 40 % of a strip, -40 on
    # the upper, so the sources are strapped low and the drains high.
    set pair {M1A M1 -1 M2A M2 -1 M2B M2 1 M1B M1 1}
    foreach {name device side} $pair {
        set total [dict get $size $device]
        set nf [expr {[dict get $total nf] / 2}]
        set drain($name) [expr {$side > 0 ? 1 : 1 - $nf % 2}]
        if {$drain($name)} {
            set cover {viasrc -40 viadrn +40}
        } else {
            set cover {viasrc +40 viadrn -40}
        }
        set half [dict create w [expr {[dict get $total w] / 2.0}] l [dict get $total l] nf $nf]
        fet $name nfet_01v8_lvt $half 0 [dict merge {viagt 100 viagb 100} $cover]
    }
    nfet M3 [dict get $size M3] 0 {viagt 100 viagb 100 viasrc -40 viadrn +40}
    foreach name {R2 R1} {
        resistor $name [dict get $size $name] 90 {viagl 100 viagr 100}
    }

    # PLACEMENT
    set rail 1.0
    place M3 [expr {-[value M3 hx]}] [expr {$rail - 0.115}]
    set nb_y [y [gate M3 0 -1]]
    set gate_low [expr {[top M3] + 0.45}]
    set gate_high [expr {$gate_low + $track}]
    set pair_y [expr {$gate_high + 0.45 + max([value M1B hy], [value M2B hy])}]
    put M2B [expr {$gap / 2.0 + [value M2B hx]}] $pair_y
    put M1B [expr {[right M2B] + $gap + [value M1B hx]}] $pair_y
    put M2A [expr {-[value M2B x]}] $pair_y
    put M1A [expr {-[value M1B x]}] $pair_y
    set drain_low [expr {max([top M1B], [top M2B]) + 0.45}]
    set drain_high [expr {$drain_low + $track}]
    set mim_bottom [expr {$drain_high + 1.6}]
    set row [expr {$drain_high + 0.45}]
    if {$mims} {
        set row [expr {$mim_bottom + max([dict get $size C3 l], [dict get $size C4 l]) + 0.8}]
    }
    foreach name {R2 R1} side {-1 1} {
        put $name [expr {$side * ($load_gap / 2.0 + [value $name hx])}] [expr {$row + [value $name hy]}]
    }
    set vdd_bottom [expr {max([top R2], [top R1]) + 0.3}]
    set vdd_top [expr {$vdd_bottom + 0.6}]

    # SUPPLY RAILS
    set edge [expr {max($half_width, [right R1] + 0.4)}]
    if {$mims} {
        foreach name {C1 C3} {
            set edge [expr {max($edge, $contact_x - 0.6 + [dict get $size $name w] + 0.55)}]
        }
    }
    rect metal1 -$edge 0 $edge $rail
    rect metal2 -$edge $vdd_bottom $edge $vdd_top

    # SINK SOURCES TO VSS
    set rail_y [expr {$rail / 2.0}]
    set sink_drop [expr {-0.3 * [value M3 w]}]
    for {set k 0} {$k <= [value M3 nf]} {incr k 2} {
        set point [strip M3 $k $sink_drop]
        via1 {*}$point
        via1 [x $point] $rail_y
        segment metal2 0.32 {*}$point [x $point] $rail_y
    }

    # SINK GATE TO NB
    # The bias leaves the bottom row on metal 1, below the input MIMs. Its track crosses the inn riser on
    # the way to the pin, so it runs on to the left edge and crosses the inp riser too.
    gate_bar M3 -1
    segment metal1 0.23 [expr {0.3 - $edge}] $nb_y [expr {$edge - 0.2}] $nb_y
    stack [expr {$edge - 0.2}] $nb_y

    # TAIL
    # The sink's drains are strapped high and rise on the centre line to the pair's source strap.
    set tail_bottom [expr {[value M3 y] + 0.3 * [value M3 w]}]
    strap M3 1 [expr {0.3 * [value M3 w]}]
    set source_y [expr {$pair_y - 0.3 * [value M2B w]}]
    set sources {}
    foreach {name device side} $pair {
        for {set k [expr {1 - $drain($name)}]} {$k <= [value $name nf]} {incr k 2} {
            via1 [x [strip $name $k]] $source_y
            lappend sources [x [strip $name $k]]
        }
    }
    segment metal2 0.32 [tcl::mathfunc::min {*}$sources] $source_y [tcl::mathfunc::max {*}$sources] $source_y
    segment metal2 0.32 0 $tail_bottom 0 $source_y

    # PAIR GATES
    # Every half takes its gate on metal 2 from the end of its bottom row nearest the centre line.
    # Short gates are joined by poly under that row. Metal 1 loops round the rings to the top row put
    # 2.6 fF more on each input, 0.5 fF of it to the drains.
    foreach {name device side} $pair {
        set nf [value $name nf]
        set last [expr {$nf - 1}]
        gate_bar $name -1
        tabs $name
        if {[value $name l] < 0.26} {
            poly_bar $name
            set last [expr {$last - $last % 2}]
        }
        set point [gate $name [expr {$side > 0 ? 0 : $last}] -1]
        set line [expr {($device eq "M1") == ($side < 0) ? $gate_high : $gate_low}]
        via1 {*}$point narrow
        segment metal2 0.26 {*}$point [x $point] $line
        via2 [x $point] $line
        set entry($name) [x $point]
    }

    # INPUT LINES AND RISERS
    set reach [expr {$mims ? max($entry(M1B), $contact_x) : $entry(M1B)}]
    set other_reach [expr {$mims ? max($entry(M2B), $contact_x) : $entry(M2B)}]
    crossing $gate_high $gate_low $reach $other_reach
    foreach side {-1 1} {
        rect metal3 [expr {$side * $pin_x - 0.2}] 0 [expr {$side * $pin_x + 0.2}] [expr {$gate_high + 0.2}]
    }

    # PAIR DRAINS
    # Each half is strapped high and leaves from its drain strip nearest the centre.
    set drain_y [expr {$pair_y + 0.3 * [value M2B w]}]
    foreach {name device side} $pair {
        set strips {}
        for {set k $drain($name)} {$k <= [value $name nf]} {incr k 2} {
            via1 [x [strip $name $k]] $drain_y
            lappend strips [x [strip $name $k]]
        }
        segment metal2 0.32 [lindex $strips 0] $drain_y [lindex $strips end] $drain_y
        set exit($name) [expr {$side > 0 ? [lindex $strips 0] : [lindex $strips end]}]
        set line [expr {($device eq "M2") == ($side < 0) ? $drain_high : $drain_low}]
        segment metal2 0.32 $exit($name) $drain_y $exit($name) $line
        via2 $exit($name) $line
    }

    # OUTPUT LINES AND RISERS
    # Without MIMs the outp line stops at M2B. Drawn out as far as the outn line, for 0.3 fF of
    # balance, it ended over M1B's drain riser and cost 1 % of la_stage's bandwidth.
    if {max($entry(M1B), $exit(M1B)) > $contact_x} {
        error "the pair is too wide for the risers at pin_x"
    }
    set reach [expr {$mims ? max($exit(M2B), $contact_x) : $exit(M2B)}]
    set other_reach [expr {$mims ? max($exit(M1B), $contact_x) : $exit(M1B)}]
    crossing $drain_high $drain_low $reach $other_reach
    foreach side {-1 1} {
        rect metal3 [expr {$side * $pin_x - 0.2}] [expr {$drain_high - 0.2}] [expr {$side * $pin_x + 0.2}] $vdd_top
    }

    # LOADS
    # The output end of each load is taken low and off centre, clear of the M2 drain risers, and the
    # supply end high.
    foreach name {R2 R1} side {-1 1} {
        set x [expr {[x [terminal $name [expr {-$side}]]] + $side * 0.4}]
        set y [expr {[value $name y] - 1.0}]
        via1 $x $y
        segment metal2 0.32 $x $y $x $drain_high
        via2 $x $drain_high
        set x [x [terminal $name $side]]
        set y [expr {[value $name y] + 1.0}]
        via1 $x $y
        segment metal2 0.32 $x $y $x $vdd_bottom
    }

    # RING TIES
    # The pair's rings and the loads' rings are bridged on their metal 1 sides, and reach vss through
    # links down to the sink's ring, which stands on the rail.
    foreach {a b} {M1A M2A M2A M2B M2B M1B R2 R1} {
        foreach y [list [bottom $a] [top $a]] {
            rect metal1 [expr {[right $a] - 0.3}] [expr {$y - 0.115}] [expr {[left $b] + 0.3}] [expr {$y + 0.115}]
        }
    }
    foreach side {-1 1} {
        set x [expr {$side * [value M2B x]}]
        rect metal1 [expr {$x - 0.25}] [expr {[top M3] - 0.1}] [expr {$x + 0.25}] [expr {[bottom M2B] + 0.1}]
        rect metal1 [expr {$x - 0.25}] [expr {[top M2B] - 0.1}] [expr {$x + 0.25}] [expr {$row + 0.1}]
    }

    # BAND-SHAPING MIMS
    # C1 and C3 stand on the right risers (inn, outn), C2 and C4 on the left ones (inp, outp), and each
    # top plate reaches the other node on metal 4. The units keep 1.6 um from the nearest track, for
    # capm.11 (1.34 um to other metal 3).
    if {$mims} {
        set inner [expr {$contact_x - 0.6}]
        set mim_top [expr {$gate_low - 1.6}]
        foreach name {C1 C2} side {1 -1} {
            set x1 [expr {$side * $inner}]
            set x2 [expr {$side * ($inner + [dict get $size $name w])}]
            set contact [list [expr {$side * $contact_x}] [expr {$mim_top - 0.6}]]
            mim [expr {min($x1, $x2)}] [expr {$mim_top - [dict get $size $name l]}] [expr {max($x1, $x2)}] $mim_top \
                {*}$contact
            segment metal4 0.4 {*}$contact [x $contact] $gate_low
            via3 [x $contact] $gate_low
        }
        foreach name {C3 C4} side {1 -1} {
            set x1 [expr {$side * $inner}]
            set x2 [expr {$side * ($inner + [dict get $size $name w])}]
            set contact [list [expr {$side * $contact_x}] [expr {$mim_bottom + 0.6}]]
            mim [expr {min($x1, $x2)}] $mim_bottom [expr {max($x1, $x2)}] [expr {$mim_bottom + [dict get $size $name l]}] \
                {*}$contact
            segment metal4 0.4 {*}$contact [x $contact] $drain_low
            via3 [x $contact] $drain_low
        }
    }

    # PINS
    set left_pin [list [expr {-$pin_x - 0.2}] [expr {0.2 - $pin_x}]]
    set right_pin [list [expr {$pin_x - 0.2}] [expr {$pin_x + 0.2}]]
    set top_pin [list [expr {$vdd_top - 0.4}] $vdd_top]
    pin inp metal3 [lindex $left_pin 0] 0 [lindex $left_pin 1] 0.4
    pin inn metal3 [lindex $right_pin 0] 0 [lindex $right_pin 1] 0.4
    pin outp metal3 [lindex $left_pin 0] [lindex $top_pin 0] [lindex $left_pin 1] [lindex $top_pin 1]
    pin outn metal3 [lindex $right_pin 0] [lindex $top_pin 0] [lindex $right_pin 1] [lindex $top_pin 1]
    pin nb metal3 [expr {$edge - 0.7}] [expr {$nb_y - 0.2}] $edge [expr {$nb_y + 0.2}]
    pin vdd metal2 -$edge $vdd_bottom $edge $vdd_top
    pin vss metal1 -$edge 0 $edge $rail
    save $cell
}

proc la::la_stage {cell} {
    variable stage_size
    stage $cell $stage_size
}

# STANDALONE RUN
if {![info exists ::sylrx_top]} {
    la::la_stage la_stage
    la::write la_stage
    quit -noprompt
}
