# CELLS
# With sylrx_top set, the sourced scripts draw their cells and neither write them out nor quit.
set core_alone [expr {![info exists ::sylrx_top]}]
set ::sylrx_top 1
set here [file dirname [info script]]
source [file join $here tia_half.tcl]
source [file join $here tia_xpair.tcl]
source [file join $here dac.tcl]

namespace eval tia {
    variable core_size {
        XRS {w 5.73 l 4.5}
        MIM {w 16.4 l 16.4 nx 2 ny 2}
    }
    variable channel 2.7        ;# between the halves and the DAC, for the input wires
    variable mim_clearance 1.5  ;# from the input wires down to the bottom plates, 1.2 at least
    variable mim_contact 0.72   ;# top-plate contact, two by two cuts
    variable strap 2.0          ;# width of the supply straps beside the DAC
}

# THE CORE
# The halves are mirror images about x = 0 with the pair between them, and the DAC is centred below.
# The replica's 2.15 pF MIM lies over the DAC's array in metal 3 and 4, which the DAC leaves free, so that
# it loads neither half's own layout and the halves stay symmetric. It sits just below the replica's input
# wire, which its top plates reach by a short riser.
proc tia::rx_core {} {
    variable core_size
    variable channel
    variable mim_clearance
    variable mim_contact
    variable strap
    variable gap

    # The pair stands on the common-mode resistor, and the halves' b tracks run through its centre.
    resistor XRS [dict get $core_size XRS] 90 {viagl 100 viagr 100}
    nfet MF [dict get $::tia::pair_size MF]
    set ::tia::b_track [expr {2 * [value XRS hy] + $gap + [value MF hy]}]
    tia_half tia_half
    set half $::tia::exit
    tia_xpair tia_xpair $half
    set pair $::tia::pair_exit
    set labels [labels dac]
    load dac
    units internal
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] -> -> dac_right dac_top

    start rx_core
    set edge [dict get $pair edge]
    set inner [dict get $half inner]
    set shift [expr {$edge + $inner}]
    lassign [dict get $half vss] vss_bottom vss_top
    lassign [dict get $half vdd] vdd_bottom vdd_top
    set y_dac [expr {$vss_bottom - $channel - $dac_top}]

    # PLACEMENT
    box values 0 0 0 0
    select cell [getcell tia_half child 0 0 parent [grid -$shift] 0]
    identify xactive
    box values 0 0 0 0
    select cell [getcell tia_half h child 0 0 parent [grid $shift] 0]
    identify xreplica
    box values 0 0 0 0
    select cell [getcell tia_xpair child 0 0 parent 0 0]
    identify xpair
    box values 0 0 0 0
    select cell [getcell dac child 0 0 parent 0 [grid $y_dac]]
    identify xdac

    # COMMON-MODE RESISTOR UNDER THE PAIR
    # Its rings carry metal 1 at top and bottom. The foot ties both to vss, and the pair's rings join
    # the top one.
    resistor XRS [dict get $core_size XRS] 90 {viagl 100 viagr 100}
    place XRS [expr {-[value XRS hx]}] 0
    set floor [dict get $pair floor]
    if {[top XRS] + $gap > $floor + 1e-6 || [right XRS] + $gap / 2.0 > $edge + 1e-6} {
        error "the common-mode resistor does not fit under the pair"
    }
    set tie [expr {$edge - $gap / 2.0 - 0.3}]
    rect metal1 -$tie [top XRS] $tie $floor
    set foot [terminal XRS -1]
    rect metal1 [expr {[x $foot] - 0.4}] 0 [expr {[x $foot] + 0.4}] [top XRS]
    set s_y [dict get $half s]
    set head [terminal XRS 1]
    segment metal3 0.4 -$edge $s_y $edge $s_y
    stack [x $head] $s_y

    # BIASES ACROSS THE CENTRE AND UP TO THE TOP EDGE
    # The risers clear the pair's degeneration row and pass outside the halves' a and b wiring, which
    # they would load by 0.05 to 0.1 fF a crossing.
    set top [expr {[dict get $pair top] + 0.3}]
    set x_bias 18.0
    set vg3_y [dict get $half vg3]
    set nb_y [dict get $half nb]
    segment metal3 0.4 -$edge $vg3_y $edge $vg3_y
    via3 $x_bias $vg3_y
    segment metal4 0.4 $x_bias $vg3_y $x_bias $top
    via3 -$x_bias $nb_y
    segment metal4 0.4 -$x_bias $nb_y -$x_bias $top

    # INPUTS TO THE DAC AND THE EDGES
    # Each input runs along the channel above the DAC to the DAC's pin at its top corner, and on to
    # the core's side edge, ina for the photodiode and inr for an equal wire beside it.
    set y_channel [expr {$vss_bottom - $channel / 2.0}]
    set x_vdd [expr {$dac_right + 1.5 + 1.5 * $strap}]
    set vdd_edge [expr {$x_vdd + $strap / 2.0}]
    foreach side {-1 1} name {ina inr} {
        set x_half [expr {$side * ($shift - [dict get $half in])}]
        lassign [label_rect $labels $name 0 $y_dac] -> x1 y1 x2 y2
        set x_dac [expr {($x1 + $x2) / 2.0}]
        segment metal2 0.32 $x_half $vss_bottom $x_half $y_channel
        via2 $x_half $y_channel
        segment metal3 0.4 $x_half $y_channel $x_dac $y_channel
        via2 $x_dac $y_channel
        segment metal2 0.32 $x_dac $y_channel $x_dac [expr {($y1 + $y2) / 2.0}]
        segment metal3 0.4 $x_dac $y_channel [expr {$side * $vdd_edge}] $y_channel
    }

    # REPLICA CAPACITOR
    # The units are painted here rather than made by the generator. Its top-plate contact covers the
    # whole plate, and Magic's capacitance rules do not see the top plate between metal 3 and metal 4,
    # so it counts about 25 fF a unit of metal 4 over the bottom plate beside the model's own value.
    # Small contacts at the inner corners, tied by short metal 4 across the gaps, leave about 2 fF.
    set mim [dict get $core_size MIM]
    if {[dict get $mim nx] != 2 || [dict get $mim ny] != 2} {
        error "the replica capacitor is wired as two by two units"
    }
    set w [dict get $mim w]
    set l [dict get $mim l]
    set margin 0.2              ;# of each plate beyond the one above it
    set space 1.2               ;# between bottom plates
    set x_mim [expr {$shift - [dict get $half in] + 0.7}]
    set y_mim [expr {$y_channel - 0.2 - $mim_clearance - $l - 2 * $margin - $space / 2.0}]
    set unit_x [expr {$w / 2.0 + $margin + $space / 2.0}]
    set unit_y [expr {$l / 2.0 + $margin + $space / 2.0}]
    foreach side_x {-1 1} {
        foreach side_y {-1 1} {
            set x [expr {$x_mim + $side_x * $unit_x}]
            set y [expr {$y_mim + $side_y * $unit_y}]
            rect metal3 [expr {$x - $w / 2.0 - $margin}] [expr {$y - $l / 2.0 - $margin}] \
                [expr {$x + $w / 2.0 + $margin}] [expr {$y + $l / 2.0 + $margin}]
            rect mimcap [expr {$x - $w / 2.0}] [expr {$y - $l / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $l / 2.0}]
        }
    }

    # top-plate contacts and their joints
    set half_contact [expr {$mim_contact / 2.0}]
    set inner [expr {$space / 2.0 + 2 * $margin + $half_contact}]
    set outer [expr {$space / 2.0 + $l - $half_contact}]
    foreach side_x {-1 1} {
        set x [expr {$x_mim + $side_x * $inner}]
        foreach offset [list [expr {-$inner}] $inner $outer] {
            square mimcc $x [expr {$y_mim + $offset}] $half_contact
            square metal4 $x [expr {$y_mim + $offset}] [expr {$half_contact + 0.005}]
        }
        segment metal4 0.4 $x [expr {$y_mim - $inner}] $x [expr {$y_mim + $inner}]
    }
    set y_top [expr {$y_mim + $outer}]
    segment metal4 0.4 [expr {$x_mim - $inner}] $y_top [expr {$x_mim + $inner}] $y_top
    segment metal4 0.4 $x_mim $y_top $x_mim $y_channel
    via3 $x_mim $y_channel

    # bottom plates to the vdd straps, clear of the metal 4 joints
    set clear [expr {$inner + 1.5}]
    rect metal3 -$vdd_edge [expr {$y_mim - 0.7}] [expr {$x_mim - $clear}] [expr {$y_mim + 0.7}]
    rect metal3 [expr {$x_mim + $clear}] [expr {$y_mim - 0.7}] $vdd_edge [expr {$y_mim + 0.7}]

    # SUPPLIES
    # Straps outside the DAC carry vss up from its bottom rail to the halves' rail, and vdd up to the top rail.
    set x_vss [expr {$dac_right + 1.0 + $strap / 2.0}]
    lassign [label_rect $labels vss 0 $y_dac] -> -> dac_vss_bottom -> dac_vss_top
    lassign [label_rect $labels vdd 0 $y_dac] -> -> dac_vdd_bottom -> dac_vdd_top
    set vss_edge [expr {$x_vss + $strap / 2.0}]
    rect metal1 -$vss_edge $vss_bottom $vss_edge $vss_top
    rect metal2 -$vdd_edge $vdd_bottom -$edge $vdd_top    ;# the pair draws its own, narrower
    rect metal2 $edge $vdd_bottom $vdd_edge $vdd_top
    foreach side {-1 1} {
        set xs [expr {$side * $x_vss}]
        set xd [expr {$side * $x_vdd}]
        rect metal1 [expr {$side * $dac_right}] $dac_vss_bottom [expr {$side * $vss_edge}] $dac_vss_top
        rect metal1 [expr {$side * $dac_right}] $dac_vdd_bottom [expr {$side * $vdd_edge}] $dac_vdd_top
        rect metal1 [expr {$xs - $strap / 2.0}] $dac_vss_bottom [expr {$xs + $strap / 2.0}] $vss_top
        rect metal1 [expr {$xd - $strap / 2.0}] $dac_vdd_bottom [expr {$xd + $strap / 2.0}] $vdd_top
        foreach dx {-0.6 0 0.6} {
            via1 [expr {$xd + $dx}] [expr {($vdd_bottom + $vdd_top) / 2.0}]
            via1 [expr {$xd + $dx}] $y_mim
            via2 [expr {$xd + $dx}] $y_mim
        }
    }

    # OUTPUTS TO THE OUTER EDGES
    set out_y [dict get $half out]
    set outer [expr {$shift - [dict get $half outer]}]
    segment metal2 0.32 -$vdd_edge $out_y -$outer $out_y
    segment metal2 0.32 $outer $out_y $vdd_edge $out_y

    # GATE LINES
    # Each M1 gate runs on metal 4 between the rows to a pin just below b's, where the level above
    # joins them, so that the loop bench's break keeps the line's load on the gate side. The line
    # passes below the nb track and the nb and vg3 risers.
    set b_y [dict get $half b]
    lassign [dict get $half g] g_x g_y
    set x_g [expr {$shift - $g_x}]
    set x_b [expr {$shift - [dict get $half b_x] - 1.0}]
    set y_run [expr {min($nb_y, $vg3_y) - 0.8}]
    set y_gate [expr {$b_y - 0.8}]
    foreach side {-1 1} {
        set xg [expr {$side * $x_g}]
        set xb [expr {$side * $x_b}]
        via3 $xg $g_y
        segment metal4 0.4 $xg $g_y $xg $y_run
        segment metal4 0.4 $xg $y_run $xb $y_run
        segment metal4 0.4 $xb $y_run $xb [expr {$y_gate - 0.2}]
    }

    # PORTS
    set x_in [expr {$shift - [dict get $half in]}]
    pin ina metal3 -$vdd_edge [expr {$y_channel - 0.2}] [expr {0.4 - $vdd_edge}] [expr {$y_channel + 0.2}]
    pin inr metal3 [expr {$vdd_edge - 0.4}] [expr {$y_channel - 0.2}] $vdd_edge [expr {$y_channel + 0.2}]
    pin outa metal2 -$vdd_edge [expr {$out_y - 0.16}] [expr {0.4 - $vdd_edge}] [expr {$out_y + 0.16}]
    pin outr metal2 [expr {$vdd_edge - 0.4}] [expr {$out_y - 0.16}] $vdd_edge [expr {$out_y + 0.16}]
    foreach name {ba br} x [list -$x_b $x_b] {
        pin $name metal3 [expr {$x - 0.2}] [expr {$b_y - 0.2}] [expr {$x + 0.2}] [expr {$b_y + 0.2}]
    }
    foreach name {ga gr} x [list -$x_b $x_b] {
        pin $name metal4 [expr {$x - 0.2}] [expr {$y_gate - 0.4}] [expr {$x + 0.2}] $y_gate
    }
    foreach name {sign m5 m4 m3 m2 m1 m0 half} {
        pin $name {*}[label_rect $labels $name 0 $y_dac]
    }
    pin nb metal4 [expr {-$x_bias - 0.2}] [expr {$top - 0.4}] [expr {0.2 - $x_bias}] $top
    foreach name {pb pc} {
        pin $name {*}[label_rect $labels $name 0 $y_dac]
    }
    pin vg3 metal4 [expr {$x_bias - 0.2}] [expr {$top - 0.4}] [expr {$x_bias + 0.2}] $top
    pin vdd metal2 -$vdd_edge $vdd_bottom [expr {2.0 - $vdd_edge}] $vdd_top
    pin vss metal1 -$vss_edge $vss_bottom [expr {2.0 - $vss_edge}] $vss_top

    select clear
    box values 0 0 0 0
    save rx_core
}

# STANDALONE RUN
if {$core_alone} {
    tia::rx_core
    tia::write rx_core
    quit -noprompt
}
