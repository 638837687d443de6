source [file join [file dirname [info script]] shapes.tcl]
namespace eval dac {namespace import ::shapes::grid ::shapes::rect ::shapes::tap_strip ::shapes::tap_ring \
    ::shapes::pin ::shapes::start}

# SETTINGS
# The top cell's script sources this file, so every name stays in namespace dac.
namespace eval dac {
    variable pitch_x 15.0                        ;# unit array
    variable pitch_y 5.6
    variable rail {2.205 2.4 2.6}                ;# inner edge, middle, outer edge of a unit's rails
    variable pitch 2.5                           ;# minimum devices in the strip
    variable gap 1.0                             ;# around the lvt devices
    variable slack 0.7                           ;# room for a cascode's shift
    variable level
    array set level {
        vdd 0.6 vss 2.2 input 3.5 n 6.3 bus 9.8 buf 10.6 bar 11.4 out 12.2
        p 15.4 pc 18.5 ntap 19.6 drain 21.4 array 72.6
    }
    variable shape
    variable device
    variable wires
}

# PAINT
# The DAC's tracks are 0.26 um wide at a tight pitch, so its vias are the narrow ones.
proc dac::via1 {x y} {
    shapes::via1 $x $y narrow
}

proc dac::track {y args} {
    set low [tcl::mathfunc::min {*}$args]
    set high [tcl::mathfunc::max {*}$args]
    rect metal1 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}

proc dac::riser {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# DEVICES
# Each device comes from the kit's generator. Its cell is measured once and
# the instance is moved so that the channel centre lands on (x, y).
proc dac::add_device {name model x y args} {
    variable shape
    variable device
    set parameters [dict merge [sky130::${model}_defaults] {guard 0 topc 1 botc 0} $args]
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$parameters
    set cell [instance list celldef $name]
    if {![info exists shape($cell)]} {
        pushstack $cell
        select top cell
        set outline [box values]
        select clear
        select area nmos,pmos,nmoslvt,pmoslvt
        set channel [select bbox]
        select clear
        select area polycont
        set contact [select bbox]
        select clear
        popstack
        set shape($cell) [list $outline $channel $contact]
    }
    lassign $shape($cell) outline channel contact
    set middle_x [expr {([lindex $channel 0] + [lindex $channel 2]) / 2.0}]
    set middle_y [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0}]
    select cell $name
    move to [expr {round($x * 200 - $middle_x + [lindex $outline 0])}]i \
        [expr {round($y * 200 - $middle_y + [lindex $outline 1])}]i
    select clear
    set device($name) [dict create x $x y $y w [dict get $parameters w] \
        nf [dict get $parameters nf] \
        left [expr {$x + ([lindex $channel 0] - $middle_x) / 200.0 - 0.145}] \
        right [expr {$x + ([lindex $channel 2] - $middle_x) / 200.0 + 0.145}] \
        gate [expr {$y + (([lindex $contact 1] + [lindex $contact 3]) / 2.0 - $middle_y) / 200.0}] \
        gate_left [expr {$x + ([lindex $contact 0] - $middle_x) / 200.0}] \
        gate_right [expr {$x + ([lindex $contact 2] - $middle_x) / 200.0}]]
}

# Half width of a device with its side pads
proc dac::span {length fingers} {
    return [expr {$fingers == 1 ? $length / 2.0 + 0.875 : $length + 1.02}]
}

# A terminal brought out to a via: a side diffusion beside the device, the
# middle diffusion of two fingers below it, the gate above it.
proc dac::terminal {name side} {
    variable device
    set d $device($name)
    set y [dict get $d y]
    switch $side {
        left {
            set strip [dict get $d left]
            set x [expr {$strip - 0.55}]
            rect metal1 [expr {$x - 0.18}] [expr {$y - 0.15}] $strip [expr {$y + 0.15}]
        }
        right {
            set strip [dict get $d right]
            set x [expr {$strip + 0.55}]
            rect metal1 $strip [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
        }
        middle {
            set x [dict get $d x]
            set bottom [expr {$y - [dict get $d w] / 2.0}]
            set y [expr {$bottom - 0.45}]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.13}] [expr {$x + 0.115}] $bottom
        }
        gate {
            set x [dict get $d x]
            set y [expr {[dict get $d gate] + 0.3}]
            gate_bar $name $y
        }
    }
    via1 $x $y
    return [list $x $y]
}

# Metal 1 from the gate contacts up to height top
proc dac::gate_bar {name top} {
    variable device
    set d $device($name)
    set x [dict get $d x]
    set y [dict get $d gate]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.085}] [expr {$x + 0.145}] $top
    if {[dict get $d nf] > 1} {
        rect metal1 [expr {[dict get $d gate_left] - 0.06}] [expr {$y - 0.115}] \
            [expr {[dict get $d gate_right] + 0.06}] [expr {$y + 0.115}]
    }
}

# Metal 2 from a terminal to height y, with a via there
proc dac::drop {point y} {
    lassign $point x from
    riser $x $from $y
    via1 $x $y
    return $x
}

# ARRAY PLAN
# Bit of every site, top row first. The half unit is a (on vdd) over b (on
# drainh), d is a dummy, and every bit is mirrored in both axes.
namespace eval dac {
    variable plan {
        {d d d d d d d}
        {d 5 4 5 4 5 d}
        {d 4 5 5 5 4 d}
        {d 5 3 5 3 5 d}
        {d 3 5 5 5 3 d}
        {d 5 4 2 4 5 d}
        {d 4 5 b 5 4 d}
        {d 2 1 0 1 2 d}
        {d 4 5 a 5 4 d}
        {d 5 4 2 4 5 d}
        {d 3 5 5 5 3 d}
        {d 5 3 5 3 5 d}
        {d 4 5 5 5 4 d}
        {d 5 4 5 4 5 d}
        {d d d d d d d}
    }
}

# Metal 2 track of a drain net over a column: bits 0 to 5, drainh (6), half_mid (7)
proc dac::track_x {column net} {
    variable pitch_x
    return [expr {$column * $pitch_x - 4.9 + 1.4 * $net}]
}

# Bus of a drain net below the array
proc dac::drain_y {net} {
    variable level
    return [expr {$level(drain) + 0.8 * $net}]
}

# Smallest shift, at most 0.7 um, that keeps every drop from a bus clear of
# the array's track slots, which run through the buses too.
proc dac::clear_shift {points} {
    variable pitch_x
    for {set step 0} {$step <= 14} {incr step} {
        foreach sign {1 -1} {
            set shift [expr {$sign * 0.05 * $step}]
            set clear 1
            foreach x $points {
                set x [expr {$x + $shift}]
                set column [expr {round($x / $pitch_x)}]
                for {set net 0} {$net < 8} {incr net} {
                    if {abs($x - [track_x $column $net]) < 0.55} {set clear 0}
                }
            }
            if {$clear} {return $shift}
        }
    }
    error "no clear drop near $points"
}

# Metal 1 from a unit's side strip to x at height y, with a via there
proc dac::stub {name side x y} {
    variable device
    set strip [dict get $device($name) $side]
    set end [expr {$x < $strip ? $x - 0.18 : $x + 0.18}]
    rect metal1 $strip [expr {$y - 0.15}] $end [expr {$y + 0.15}]
    via1 $x $y
}

# A unit's side strip carried down into its vdd rail
proc dac::to_rail {name side} {
    variable device
    variable rail
    set d $device($name)
    set x [dict get $d $side]
    set y [dict get $d y]
    rect metal1 [expr {$x - 0.115}] [expr {$y - [lindex $rail 2]}] [expr {$x + 0.115}] [expr {$y - [dict get $d w] / 2.0}]
}

# ARRAY
proc dac::unit_array {} {
    variable plan
    variable pitch_x
    variable pitch_y
    variable rail
    variable level
    variable wires
    set rows [llength $plan]
    set columns [llength [lindex $plan 0]]
    set half_rows [expr {($rows - 1) / 2}]
    set half_columns [expr {($columns - 1) / 2}]
    set count [dict create]

    # units
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$level(array) + ($half_rows - $row) * $pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            set i [expr {$column - $half_columns}]
            set x [expr {$i * $pitch_x}]
            set tag [lindex $plan $row $column]
            dict incr count $tag
            set index [expr {[dict get $count $tag] - 1}]

            # The dummy's gate contact is at its foot, inside the vdd rail.
            if {$tag eq "d"} {
                add_device MDUM$index sky130_fd_pr__pfet_01v8 $x $y w 4 l 12.8 topc 0 botc 1
                to_rail MDUM$index left
                to_rail MDUM$index right
                continue
            }

            switch $tag {
                a {set name MUH_0; set net 7}
                b {set name MUH_1; set net 6}
                default {set name MU${tag}_$index; set net $tag}
            }
            add_device $name sky130_fd_pr__pfet_01v8 $x $y w 4 l 12.8
            set track [track_x $i $net]
            stub $name right $track [expr {$y + 0.8}]
            if {$net < 7} {
                riser $track [drain_y $net] [expr {$y + 0.8}]
                via1 $track [drain_y $net]
                dict lappend wires $net $track
            } else {
                set middle_low [expr {$y + 0.8}]
            }
            if {$tag eq "b"} {
                stub $name left [track_x $i 7] [expr {$y - 0.8}]
                set middle_high [expr {$y - 0.8}]
            } else {
                to_rail $name left
            }
        }
    }
    riser [track_x 0 7] $middle_low $middle_high

    # rails and pb trunks
    lassign $rail inner middle outer
    set x_pb [expr {$half_columns * $pitch_x + 7.8}]
    set x_ntap [expr {$x_pb + 1.2}]
    for {set j -$half_rows} {$j <= $half_rows} {incr j} {
        set y [expr {$level(array) + $j * $pitch_y}]
        rect metal1 [expr {-$x_ntap}] [expr {$y - $outer}] $x_ntap [expr {$y - $inner}]
        if {abs($j) < $half_rows} {
            rect metal1 [expr {-$x_pb - 0.25}] [expr {$y + $inner}] [expr {$x_pb + 0.25}] [expr {$y + $outer}]
            via1 [expr {-$x_pb}] [expr {$y + $middle}]
            via1 $x_pb [expr {$y + $middle}]
        }
    }
    set top [expr {$level(array) + ($half_rows - 1) * $pitch_y + $middle}]
    riser [expr {-$x_pb}] 0 $top
    riser $x_pb [expr {$level(array) - ($half_rows - 1) * $pitch_y + $middle}] $top

    # well and guard rings
    set y_ntap [expr {$half_rows * $pitch_y + 3.9}]
    set x_ptap [expr {$x_ntap + 2.2}]
    set y_ptap [expr {$y_ntap + 2.2}]
    rect nwell [expr {-$x_ntap - 0.45}] [expr {$level(array) - $y_ntap - 0.45}] \
        [expr {$x_ntap + 0.45}] [expr {$level(array) + $y_ntap + 0.45}]
    tap_ring nsd nsc [expr {-$x_ntap}] [expr {$level(array) - $y_ntap}] $x_ntap [expr {$level(array) + $y_ntap}]
    tap_ring psd psc [expr {-$x_ptap}] [expr {$level(array) - $y_ptap}] $x_ptap [expr {$level(array) + $y_ptap}]

    # Taps between the columns keep every unit within the 15 um latch-up
    # distance. A contact joins them to each vdd rail that they cross.
    for {set i -$half_columns} {$i < $half_columns} {incr i} {
        set x [expr {($i + 0.5) * $pitch_x}]
        tap_strip nsd nsc [expr {$x - 0.3}] [expr {$level(array) - $y_ntap - 0.25}] \
            [expr {$x + 0.3}] [expr {$level(array) + $y_ntap + 0.25}] 0
        for {set j -$half_rows} {$j <= $half_rows} {incr j} {
            set y [expr {$level(array) + $j * $pitch_y - $middle}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    set level(ntap_ring) [expr {$level(array) - $y_ntap}]
    set level(ptap_ring) [expr {$level(array) - $y_ptap}]
    set level(top) [expr {$level(array) + $y_ptap + 0.7}]
    return [list $x_pb $x_ntap $x_ptap]
}

# STRIP
# The two inverters of a control input, at x1 and x2. The input runs down to
# the bottom edge. Returns the x of the taps on the bar and buf tracks.
proc dac::inverters {pin x1 x2} {
    variable level
    variable wires
    foreach x [list $x1 $x2] stage {1 2} {
        add_device MP_${pin}_$stage sky130_fd_pr__pfet_01v8 $x $level(p) w 0.84 l 0.15
        add_device MN_${pin}_$stage sky130_fd_pr__nfet_01v8 $x $level(n) w 0.42 l 0.15
        drop [terminal MP_${pin}_$stage left] $level(ntap)
        drop [terminal MN_${pin}_$stage left] $level(vss)
    }
    set top [terminal MP_${pin}_1 gate]
    terminal MN_${pin}_1 gate
    riser $x1 0 [lindex $top 1]
    set bar [drop [terminal MP_${pin}_1 right] [lindex [terminal MN_${pin}_1 right] 1]]
    lappend bar [drop [terminal MP_${pin}_2 gate] [lindex [terminal MN_${pin}_2 gate] 1]]
    set buf [drop [terminal MP_${pin}_2 right] [lindex [terminal MN_${pin}_2 right] 1]]
    foreach x $bar {via1 $x $level(bar)}
    via1 $buf $level(buf)
    dict lappend wires pins $pin $x1
    return [list $bar $buf]
}

# One slice for each control bit: inverters, cascode and the two steering
# switches, grown from x_start in direction. Returns the far edge.
proc dac::slice {x_start direction pin net cascode switch target} {
    variable level
    variable wires
    variable pitch
    variable gap
    variable slack
    lassign $cascode width length fingers
    set small [span 0.15 1]
    set tail [expr {$small + $gap + $slack + 2 * [span $length $fingers] + $slack}]
    set extent [expr {$small + 0.3 + $pitch + max($tail, 2 * $pitch + $small) + 0.3}]
    set x0 [expr {$direction > 0 ? $x_start : $x_start - $extent}]
    set x1 [expr {$x0 + $small + 0.3}]
    set x2 [expr {$x1 + $pitch}]
    lassign [inverters $pin $x1 $x2] bar buf

    # cascode, shifted so that its drops from the bus clear the array tracks
    set x3 [expr {$x2 + $small + $gap + $slack + [span $length $fingers]}]
    set reach [expr {$fingers == 1 ? ($length + 0.29) / 2 + 0.55 : $length + 0.29 + 0.55}]
    set points [list [expr {$x3 - $reach}]]
    if {$fingers > 1} {lappend points [expr {$x3 + $reach}]}
    set x3 [expr {$x3 + [clear_shift $points]}]
    add_device MC_$pin sky130_fd_pr__pfet_01v8_lvt $x3 $level(p) w $width l $length nf $fingers
    gate_bar MC_$pin $level(pc)
    dict lappend wires pc $x3
    dict lappend wires $net [drop [terminal MC_$pin left] [drain_y $net]]
    if {$fingers > 1} {
        dict lappend wires $net [drop [terminal MC_$pin right] [drain_y $net]]
        set out [drop [terminal MC_$pin middle] $level(out)]
    } else {
        set out [drop [terminal MC_$pin right] $level(out)]
    }

    # switches
    set x4 [expr {$x2 + $pitch}]
    set x5 [expr {$x4 + $pitch}]
    add_device MD_$pin sky130_fd_pr__nfet_01v8 $x4 $level(n) w 0.42 l 0.15
    add_device MS_$pin sky130_fd_pr__nfet_01v8 $x5 $level(n) w $switch l 0.15
    lappend bar [drop [terminal MD_$pin gate] $level(bar)]
    lappend buf [drop [terminal MS_$pin gate] $level(buf)]
    drop [terminal MD_$pin left] $level(vss)
    lappend out [drop [terminal MD_$pin right] $level(out)] [drop [terminal MS_$pin left] $level(out)]
    if {$target eq "bus"} {
        dict lappend wires bus [drop [terminal MS_$pin right] $level(bus)]
    } else {
        dict lappend wires ina [drop [terminal MS_$pin right] $level(input)]
    }
    track $level(bar) {*}$bar
    track $level(buf) {*}$buf
    track $level(out) {*}$out

    dict lappend wires edges $x0 [expr {$x0 + $extent}]
    return [expr {$direction > 0 ? $x0 + $extent : $x0}]
}

# Sign pair and its inverters, mirrored about x = 0. Returns the half width.
proc dac::sign_pair {} {
    variable level
    variable wires
    variable gap
    set small [span 0.15 1]
    set x_pair [expr {0.5 + $small}]
    set x_inverter [expr {$x_pair + 2 * $small + $gap}]
    add_device MXA sky130_fd_pr__nfet_01v8_lvt [expr {-$x_pair}] $level(n) w 2 l 0.15
    add_device MXR sky130_fd_pr__nfet_01v8_lvt $x_pair $level(n) w 2 l 0.15
    lassign [inverters sign [expr {-$x_inverter}] $x_inverter] bar buf
    lappend buf [drop [terminal MXA gate] $level(buf)]
    lappend bar [drop [terminal MXR gate] $level(bar)]
    track $level(bar) {*}$bar
    track $level(buf) {*}$buf
    dict lappend wires bus [drop [terminal MXA right] $level(bus)] [drop [terminal MXR left] $level(bus)]
    dict lappend wires ina [drop [terminal MXA left] $level(input)]
    dict lappend wires inr [drop [terminal MXR right] $level(input)]
    set edge [expr {$x_inverter + $small + 0.3}]
    dict lappend wires edges [expr {-$edge}] $edge
    return $edge
}

# CELL
proc dac::draw {} {
    variable level
    variable wires [dict create]
    start dac

    lassign [unit_array] x_pb x_ntap x_ptap
    set x_input [expr {$x_ptap + 0.9}]
    set x_edge [expr {$x_input + 0.7}]

    # strip, outward from the sign pair
    set half_width [sign_pair]
    set edge [expr {-$half_width}]
    foreach {pin net cascode switch target} {
        m2 2 {1 0.5 1} 0.5 bus
        m1 1 {0.5 0.5 1} 0.42 bus
        m0 0 {0.5 1 1} 0.42 bus
        half 6 {0.5 2 1} 0.42 input
    } {
        set edge [slice $edge -1 $pin $net $cascode $switch $target]
    }
    set edge $half_width
    foreach {pin net cascode switch target} {
        m3 3 {2 0.5 1} 1 bus
        m4 4 {4 0.5 1} 2 bus
        m5 5 {4 0.5 2} 4 bus
    } {
        set edge [slice $edge 1 $pin $net $cascode $switch $target]
    }

    # strip wiring
    track $level(bus) {*}[dict get $wires bus]
    track $level(input) [expr {-$x_input}] {*}[dict get $wires ina]
    track $level(input) $x_input {*}[dict get $wires inr]
    foreach x [list [expr {-$x_input}] $x_input] {
        via1 $x $level(input)
        riser $x $level(input) $level(top)
    }
    track $level(pc) {*}[dict get $wires pc] $x_pb
    via1 $x_pb $level(pc)
    riser $x_pb 0 $level(pc)
    for {set net 0} {$net < 7} {incr net} {
        track [drain_y $net] {*}[dict get $wires $net]
    }

    # supplies
    set edges [dict get $wires edges]
    set low [expr {[tcl::mathfunc::min {*}$edges] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$edges] + 0.5}]
    rect nwell $low [expr {$level(p) - 2.5}] $high [expr {$level(ntap) + 0.7}]
    tap_strip nsd nsc [expr {$low + 0.5}] [expr {$level(ntap) - 0.25}] [expr {$high - 0.5}] [expr {$level(ntap) + 0.25}]
    rect metal1 [expr {-$x_ntap - 0.2}] [expr {$level(ntap) - 0.25}] [expr {$x_ntap + 0.2}] [expr {$level(ntap) + 0.25}]
    tap_strip psd psc $low [expr {$level(vss) - 0.6}] $high [expr {$level(vss) + 0.6}]
    rect metal1 [expr {-$x_edge}] [expr {$level(vss) - 0.6}] $x_edge [expr {$level(vss) + 0.6}]
    rect metal1 [expr {-$x_edge}] [expr {$level(vdd) - 0.6}] $x_edge [expr {$level(vdd) + 0.6}]
    foreach side {-1 1} {
        set x [expr {$side * $x_ntap}]
        riser $x $level(vdd) $level(ntap_ring)
        foreach y [list $level(vdd) $level(ntap) $level(ntap_ring)] {via1 $x $y}
        set x [expr {$side * $x_ptap}]
        riser $x $level(vss) $level(ptap_ring)
        foreach y [list $level(vss) $level(ptap_ring)] {via1 $x $y}
    }

    # ports, in the order of the schematic
    set pins [dict get $wires pins]
    dict set pins pb [expr {-$x_pb}]
    dict set pins pc $x_pb
    pin ina metal2 [expr {-$x_input - 0.13}] [expr {$level(top) - 0.5}] [expr {-$x_input + 0.13}] $level(top)
    pin inr metal2 [expr {$x_input - 0.13}] [expr {$level(top) - 0.5}] [expr {$x_input + 0.13}] $level(top)
    foreach name {sign m5 m4 m3 m2 m1 m0 half pb pc} {
        set x [dict get $pins $name]
        pin $name metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.5
    }
    pin vdd metal1 [expr {-$x_edge}] [expr {$level(vdd) - 0.6}] [expr {-$x_edge + 2}] [expr {$level(vdd) + 0.6}]
    pin vss metal1 [expr {-$x_edge}] [expr {$level(vss) - 0.6}] [expr {-$x_edge + 2}] [expr {$level(vss) + 0.6}]

    select clear
    box values 0 0 0 0
    writeall force dac {*}[cellname list children dac]
}

dac::draw
if {![info exists ::sylrx_top]} {
    gds write dac
    quit -noprompt
}
