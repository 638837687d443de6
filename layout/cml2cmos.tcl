# SHARED PROCEDURES AND THE COLUMN'S PIN PLACES
# Run alone, this script reads cml_buf.tcl without drawing the buffer.
if {[info procs cml::cml_buf] eq {}} {
    if {[info exists ::sylrx_top]} {
        source [file join [file dirname [info script]] cml_buf.tcl]
    } else {
        set ::sylrx_top 1
        source [file join [file dirname [info script]] cml_buf.tcl]
        unset ::sylrx_top
    }
}

# DEVICE SIZES
namespace eval cml {
    variable converter_size {
        M1 {w 20 l 0.35 nf 2}
        M2 {w 20 l 0.35 nf 2}
        M3 {w 10 l 0.15 nf 2}
        M4 {w 10 l 0.15 nf 2}
        M5 {w 100 l 0.5 nf 10}
        M6 {w 8 l 0.35 nf 1}
        M7 {w 20 l 0.5 nf 2}        ;# one finger in the schematic, two here to stand as tall as M5
        M8 {w 2 l 0.15 nf 1}
        M9 {w 1 l 0.15 nf 1}
        M10 {w 2 l 0.15 nf 1}
        M11 {w 1 l 0.15 nf 1}
    }
    variable inverter_pitch 2.8
    variable ring_space 0.5     ;# between the rings in a row, whose contacts clash when they are shared
}

# Strip k of a device joined on metal 2 to a via at height y
proc cml::drop {name k dy y} {
    set point [strip $name $k $dy]
    via1 {*}$point
    via1 [x $point] $y
    segment metal2 0.32 {*}$point [x $point] $y
}

# Devices in one row at a pitch, centred on the axis at height y
proc cml::row {names pitch y} {
    set x [expr {-([llength $names] - 1) * $pitch / 2.0}]
    foreach name $names {
        put $name $x $y
        set x [expr {$x + $pitch}]
    }
}

# An inverter of an nfet below a pfet, the gates joined on metal 1 between the rings, and the drains
# joined by metal 1 round the right side at x_out
proc cml::inverter {n p x_out} {
    segment metal1 0.23 {*}[gate $n 0 1] {*}[gate $p 0 -1]
    pad_fill $n 0 -1
    pad_fill $p 0 1
    foreach name [list $n $p] {
        set drain [strip $name 1]
        segment metal1 0.23 {*}$drain $x_out [y $drain]
    }
    segment metal1 0.23 $x_out [y [strip $n 1]] $x_out [y [strip $p 1]]
    drop $n 0 0 [bottom $n]
    drop $p 0 0 [top $p]
}

# THE CONVERTER
# The pair M4 M3 M3 M4 stands on the tail sink M5 on the axis, and the mirror M2 M1 M1 M2 stands above
# it between two dummies, each mirror device over the pair device it loads. The gain stage M6 and
# its sink M7 are right of the mirror and of the tail sink, and the two inverters right of them.
# The pfets share one n-well under the vdd rail. The inputs rise at pin_x from the bottom edge to
# two metal 3 lines under the pair, as in cml_buf.
proc cml::cml2cmos {cell} {
    variable converter_size
    variable pin_x
    variable half_width
    variable rail
    variable gap
    variable track
    variable inverter_pitch
    variable ring_space
    set size $converter_size
    start $cell

    # DEVICES
    # The pair and mirror devices are two generator cells each, one finger apiece, which LVS merges.
    # Metal 1 covers 40 % of each strip at the end where its via lands, the generator's source strip
    # being the left one, so that drains and sources side by side do not couple along their length.
    set low_left {viagt 100 viagb 100 viasrc -40 viadrn +40}
    set high_left {viagt 100 viagb 100 viasrc +40 viadrn -40}
    foreach name {M1 M2 M3 M4} type {pfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt} \
        left [list $low_left $low_left $high_left $high_left] {
        set half [dict merge [dict get $size $name] [dict create w [expr {[dict get $size $name w] / 2.0}] nf 1]]
        set right [expr {$left eq $low_left ? $high_left : $low_left}]
        fet ${name}a $type $half 0 $left
        fet ${name}b $type $half 0 $right
        if {$name eq "M1"} {
            foreach copy {l r} {fet MD$copy $type $half 0 {viagt 100 viagb 100}}
        }
    }
    nfet M5 [dict get $size M5] 0 $low_left
    fet M6 pfet_01v8_lvt [dict get $size M6] 0 $low_left
    nfet M7 [dict get $size M7] 0 $low_left
    foreach name {M8 M10} {fet $name pfet_01v8 [dict get $size $name] 0 {viagt 100}}
    foreach name {M9 M11} {nfet $name [dict get $size $name] 0 {viagb 100}}

    # PLACEMENT
    # The pair and the mirror share one pitch, so that every mirror device stands over its pair device.
    put M5 0 [expr {$rail - 0.1 + [value M5 hy]}]
    set inn_y [expr {[top M5] + 0.7}]
    set inp_y [expr {$inn_y + $track}]
    set pitch [expr {2 * max([value M3a hx], [value M1a hx]) + $ring_space}]
    row {M4a M3a M3b M4b} $pitch [expr {$inp_y + 0.6 + [value M3a hy]}]
    set pair_top [top M3a]
    row {MDl M2a M1a M1b M2b MDr} $pitch [expr {$pair_top + 2 * $gap + [value M1a hy]}]
    set mirror_bottom [bottom M1a]

    # M6 drains straight down into M7's middle strip.
    set x6 [expr {[right MDr] + $gap + [value M6 hx]}]
    put M6 $x6 [expr {$mirror_bottom + [value M6 hy]}]
    set x7 [x [strip M6 0]]
    put M7 $x7 [value M5 y]
    if {[left M7] < [right M5] + $gap - 1e-6} {
        error "M7 is too close to the tail sink"
    }
    set x_inv1 [expr {[right M6] + $gap + [value M8 hx]}]
    set x_inv2 [expr {$x_inv1 + $inverter_pitch}]
    set out1 [expr {$x_inv1 + [value M8 hx] + 0.4}]
    set out2 [expr {$x_inv2 + [value M10 hx] + 0.4}]
    foreach n {M9 M11} p {M8 M10} x [list $x_inv1 $x_inv2] {
        put $n $x [expr {$pair_top - [value $n hy]}]
        put $p $x [expr {$mirror_bottom + [value $p hy]}]
    }

    set left_edge [expr {-max($half_width, -[left MDl] + 0.6)}]
    set right_edge [expr {max($half_width, $out2 + 0.8)}]
    set vdd_bottom [expr {[top M1a] - 0.2}]
    set vdd_top [expr {$vdd_bottom + $rail}]

    # SUPPLY RAILS AND WELL
    # vdd is on metal 2, so that a block stacked above can put its metal 1 vss rail against it.
    rect metal1 $left_edge 0 $right_edge $rail
    rect metal2 $left_edge $vdd_bottom $right_edge $vdd_top
    rect nwell [expr {[left MDl] - 0.3}] [expr {$mirror_bottom - 0.3}] [expr {[right M10] + 0.3}] [expr {[top M1a] + 0.3}]
    foreach name {MDl M2a M1a M1b M2b MDr} {
        via1 [value $name x] [top $name]
    }

    # The pair's ring reaches vss through the sink's, and the small devices' rings reach the rails.
    foreach name {M4a M3a M3b M4b} {
        set x [value $name x]
        rect metal1 [expr {$x - 0.25}] [expr {[top M5] - 0.1}] [expr {$x + 0.25}] [expr {[bottom $name] + 0.1}]
    }
    foreach name {M9 M11} {
        set x [value $name x]
        rect metal1 [expr {$x - 0.4}] [expr {$rail - 0.1}] [expr {$x + 0.4}] [expr {[bottom $name] + 0.1}]
    }
    foreach name {M6 M8 M10} {
        set x [value $name x]
        rect metal1 [expr {$x - 0.4}] [expr {[top $name] - 0.1}] [expr {$x + 0.4}] [expr {$vdd_bottom + 0.5}]
        via1 $x [expr {$vdd_bottom + 0.3}]
    }

    # TAIL SINK AND GAIN-STAGE SINK
    # Both top gate rows carry nb on one metal 1 bar, which leaves M7 on the right for the edge.
    foreach name {M5 M7} {
        for {set k 0} {$k <= [value $name nf]} {incr k 2} {
            drop $name $k [expr {1.5 - [value $name w] / 2.0}] [bottom $name]
        }
    }
    set drain_dy [expr {[value M5 w] / 2.0 - 1.5}]
    strap M5 1 $drain_dy
    set tail_y [y [strip M5 1 $drain_dy]]
    gate_bar M5 1
    gate_bar M7 1
    set nb_y [y [gate M5 0 1]]
    set nb_x [expr {[right M7] + $gap / 2.0}]
    segment metal1 0.23 {*}[gate M5 [expr {[value M5 nf] - 1}] 1] $nb_x $nb_y
    via1 $nb_x $nb_y
    segment metal2 0.32 $nb_x $nb_y [expr {$right_edge - 0.2}] $nb_y
    via2 [expr {$right_edge - 0.2}] $nb_y

    # PAIR
    # The sources share a metal 2 strap low in the row, which the tail reaches on the axis. Drains
    # face outwards on the left half and inwards on the right, so that the row is a mirror image.
    set low -1.2
    set high 1.2
    foreach name {M4a M3a M3b M4b} source {1 1 0 0} line [list $inp_y $inn_y $inn_y $inp_y] {
        set point [strip $name $source $low]
        via1 {*}$point
        dict set pair_source $name $point
        dict set pair_drain $name [strip $name [expr {1 - $source}] $high]
        via1 {*}[dict get $pair_drain $name]
        pad_fill $name 0 1
        set gate [gate $name 0 -1]
        via1 {*}$gate narrow
        segment metal2 0.26 {*}$gate [x $gate] $line
        via2 [x $gate] $line
    }
    set source_y [y [dict get $pair_source M4a]]
    segment metal2 0.5 [x [dict get $pair_source M4a]] $source_y [x [dict get $pair_source M4b]] $source_y
    segment metal2 0.8 0 $tail_y 0 $source_y

    # INPUT LINES AND RISERS
    set reach [x [gate M4b 0 -1]]
    segment metal3 0.4 -$reach $inn_y $pin_x $inn_y
    segment metal3 0.4 -$pin_x $inp_y $reach $inp_y
    rect metal3 [expr {-$pin_x - 0.2}] 0 [expr {0.2 - $pin_x}] [expr {$inp_y + 0.2}]
    rect metal3 [expr {$pin_x - 0.2}] 0 [expr {$pin_x + 0.2}] [expr {$inn_y + 0.2}]

    # MIRROR
    # Both gate rows of the four devices carry mir. The dummies' strips and upper gates join their
    # ring under the vdd rail.
    foreach level {1 -1} {
        segment metal1 0.23 {*}[gate M2a 0 $level] {*}[gate M2b 0 $level]
    }
    foreach name {MDl MDr} {
        set x [value $name x]
        rect metal1 [expr {$x - 0.435}] [expr {[value $name y] + [value $name w] / 2.0 - 0.1}] \
            [expr {$x + 0.435}] [expr {[top $name] + 0.1}]
        pad_fill $name 0 -1
    }
    foreach name {M2a M1a M1b M2b} source {1 1 0 0} {
        drop $name $source [expr {[value $name w] / 2.0 - 1.5}] [top $name]
        set point [strip $name [expr {1 - $source}] [expr {1.5 - [value $name w] / 2.0}]]
        via1 {*}$point
        dict set mirror_drain $name $point
    }

    # DRAINS UP TO THE MIRROR
    # Each pair drain climbs on metal 2 to the mirror drain above it, with a short jog between the
    # rows. mir also lands on the lower gate bar, and the two amp risers join on metal 3.
    set jog_y [expr {$pair_top + 0.8}]
    set amp_y [expr {$pair_top + 1.6}]
    foreach name {M4a M3a M3b M4b} upper {M2a M1a M1b M2b} {
        set from [dict get $pair_drain $name]
        set to [dict get $mirror_drain $upper]
        segment metal2 0.32 {*}$from [x $from] $jog_y
        segment metal2 0.32 [x $from] $jog_y [x $to] $jog_y
        segment metal2 0.32 [x $to] $jog_y {*}$to
    }
    foreach name {M1a M1b} {
        via1 [x [dict get $mirror_drain $name]] [y [gate M1a 0 -1]] narrow
    }
    set amp_left [x [dict get $mirror_drain M2a]]
    via2 $amp_left $amp_y
    via2 [x [dict get $mirror_drain M2b]] $amp_y

    # GAIN STAGE
    # amp reaches M6's lower gate on metal 1 from the left of its ring. cs runs down from M6's drain
    # to M7's and across to the first inverter between the rows.
    set amp_x [expr {[left M6] - $gap / 2.0}]
    set gate6 [gate M6 0 -1]
    segment metal1 0.23 {*}$gate6 $amp_x [y $gate6]
    stack $amp_x [y $gate6]
    segment metal3 0.4 $amp_left $amp_y $amp_x $amp_y
    segment metal3 0.4 $amp_x $amp_y $amp_x [y $gate6]
    pad_fill M6 0 1
    drop M6 1 [expr {[value M6 w] / 2.0 - 1.5}] [top M6]
    set cs_top [strip M6 0 [expr {1.5 - [value M6 w] / 2.0}]]
    set cs_bottom [strip M7 1 $drain_dy]
    via1 {*}$cs_top
    via1 {*}$cs_bottom
    segment metal2 0.32 {*}$cs_top {*}$cs_bottom

    # INVERTERS
    set cs_y [expr {$pair_top + $gap}]
    inverter M9 M8 $out1
    inverter M11 M10 $out2
    segment metal2 0.32 $x7 $cs_y $x_inv1 $cs_y
    via1 $x_inv1 $cs_y
    segment metal1 0.23 $out1 $cs_y $x_inv2 $cs_y
    set dout_y [value M10 y]
    stack $out2 $dout_y
    segment metal3 0.4 $out2 $dout_y $out2 [expr {$vdd_top - 0.2}]

    # PINS
    pin inp metal3 [expr {-$pin_x - 0.2}] 0 [expr {0.2 - $pin_x}] 0.4
    pin inn metal3 [expr {$pin_x - 0.2}] 0 [expr {$pin_x + 0.2}] 0.4
    pin dout metal3 [expr {$out2 - 0.2}] [expr {$vdd_top - 0.6}] [expr {$out2 + 0.2}] $vdd_top
    pin nb metal3 [expr {$right_edge - 0.7}] [expr {$nb_y - 0.2}] $right_edge [expr {$nb_y + 0.2}]
    pin vdd metal2 $left_edge $vdd_bottom $right_edge $vdd_top
    pin vss metal1 $left_edge 0 $right_edge $rail

    save $cell
}

# STANDALONE RUN
if {![info exists ::sylrx_top]} {
    cml::cml2cmos cml2cmos
    cml::write cml2cmos
    quit -noprompt
}
