# CELLS
# With sylrx_top set, every block's script defines its drawing and neither draws nor writes on its own.
set ::sylrx_top 1
set here [file dirname [info script]]
foreach script {rx_core la_stage la_input cml_buf cml2cmos bias} {
    source [file join $here $script.tcl]
}
namespace eval channel {namespace import ::shapes::*}

namespace eval channel {
    variable gap 3.0                ;# between the blocks of the column
    variable column_x 0.0           ;# the column stands on the core's axis, so outa and outr match
    variable bias_x 81.5            ;# centre of bias, right of the column and the nbg trunk
    variable routing 12.7           ;# above the core, for outa, outr, nb and vg3
    variable left_edge -72.0
    variable bottom_edge -130.0
}

# A block placed with its origin at (x, y), and its outline in um
proc channel::block {cell id x y} {
    box values 0 0 0 0
    select cell [getcell $cell child 0 0 parent [grid $x] [grid $y]]
    identify $id
    set outline [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $outline
}

# A pin of a placed block, as its layer and the centre of its label in the channel
proc channel::pin_at {labels name x y} {
    lassign [label_rect $labels $name $x $y] layer x1 y1 x2 y2
    return [list $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# A second labelled piece of a port that the level above joins to the first
proc channel::piece {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# THE CHANNEL
# The core sits at the origin with the limiting amplifier's column above it on its axis, la_input
# first, so that both TIA outputs reach their inputs over the same length. bias stands right of the
# column, close to the core's nb and vg3 inputs, and pb and pc run down the right side to the DAC.
# The TIA, bias and la stages return to the lower pair of supply pins on the left edge, cml_buf and
# cml2cmos to the upper pair, and the two returns meet only at the pads.
proc channel::rx_channel {} {
    variable gap
    variable column_x
    variable bias_x
    variable routing
    variable left_edge
    variable bottom_edge

    tia::rx_core
    set core [labels rx_core]
    la::la_input la_input
    la::la_stage la_stage
    cml::cml_buf cml_buf
    cml::cml2cmos cml2cmos
    bias::bias bias
    foreach cell {la_input la_stage cml_buf cml2cmos bias} {
        set pins($cell) [labels $cell]
    }

    start rx_channel
    set core_box [block rx_core xcore 0 0]
    lassign $core_box core_left core_bottom core_right core_top

    # PLACEMENT
    set y [expr {$core_top + $routing}]
    set column {}
    foreach cell {la_input la_stage la_stage cml_buf cml2cmos} id {xla_input xla_stage1 xla_stage2 xcml_buf xcml2cmos} {
        set outline [block $cell $id $column_x $y]
        lappend column [list $cell $id $y $outline]
        set y [expr {[lindex $outline 3] + $gap}]
    }
    set column_bottom [expr {$core_top + $routing}]
    set bias_box [block bias xbias $bias_x $column_bottom]
    set top [expr {$y - $gap}]
    set right_edge [expr {[lindex $bias_box 2] + 5.0}]

    # COLUMN WIRING
    # Each block's outputs meet the next block's inputs on metal 3; cml_buf takes its inputs wider
    # apart than the la stages give them.
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $column $i] cell -> y_low
        lassign [lindex $column [expr {$i + 1}]] next -> y_high
        foreach output {outp outn} input {inp inn} {
            lassign [pin_at $pins($cell) $output $column_x $y_low] -> x_out y_out
            lassign [pin_at $pins($next) $input $column_x $y_high] -> x_in y_in
            set y_jog [expr {($y_out + $y_in) / 2.0}]
            segment metal3 0.4 $x_out $y_out $x_out $y_jog
            segment metal3 0.4 $x_out $y_jog $x_in $y_jog
            segment metal3 0.4 $x_in $y_jog $x_in $y_in
        }
    }

    # M1 GATES TO B
    foreach gate {ga gr} b {ba br} {
        lassign [pin_at $core $gate 0 0] -> x_gate y_gate
        lassign [pin_at $core $b 0 0] -> x_b y_b
        segment metal4 0.4 $x_gate $y_gate $x_b $y_b
        via3 $x_b $y_b
    }

    # TIA OUTPUTS
    # Each leaves the core's side edge, rises outside it and turns in above it to la_input.
    set y_outputs [expr {$core_top + 3.7}]
    set la_bottom $column_bottom
    foreach side {-1 1} output {outa outr} input {inp inn} {
        lassign [pin_at $core $output 0 0] -> x_core y_core
        lassign [pin_at $pins(la_input) $input $column_x $la_bottom] -> x_in y_in
        set x_riser [expr {$side * ($core_right + 2.0)}]
        segment metal2 0.32 $x_core $y_core $x_riser $y_core
        via2 $x_riser $y_core
        segment metal3 0.4 $x_riser $y_core $x_riser $y_outputs
        segment metal3 0.4 $x_riser $y_outputs $x_in $y_outputs
        segment metal3 0.4 $x_in $y_outputs $x_in $y_in
    }

    # BIAS LINES
    # nb and vg3 run on metal 4 over the outputs to the core's inputs, on two levels so that they
    # do not cross. pb and pc leave on metal 3 below bias, go down the right edge on metal 4 and
    # under the DAC to its pins.
    foreach name {nb vg3} level {5.6 3.6} {
        lassign [pin_at $pins(bias) $name $bias_x $column_bottom] -> x_bias y_bias
        lassign [pin_at $core $name 0 0] -> x_core y_core
        set y_run [expr {$core_top + $level}]
        segment metal4 0.4 $x_bias $y_bias $x_bias $y_run
        segment metal4 0.4 $x_bias $y_run $x_core $y_run
        segment metal4 0.4 $x_core $y_run $x_core $y_core
    }
    set x_down [expr {$right_edge - 2.0}]
    foreach name {pb pc} level {2.5 1.3} x_rail [list $x_down [expr {$x_down - 2.0}]] \
        y_under [list [expr {$core_bottom - 4.0}] [expr {$core_bottom - 2.0}]] {
        lassign [pin_at $pins(bias) $name $bias_x $column_bottom] -> x_bias y_bias
        lassign [pin_at $core $name 0 0] -> x_dac y_dac
        set y_run [expr {$column_bottom - $level}]
        segment metal3 0.4 $x_bias $y_bias $x_bias $y_run
        via3 $x_bias $y_bias
        segment metal3 0.4 $x_bias $y_run $x_rail $y_run
        via3 $x_rail $y_run
        segment metal4 0.4 $x_rail $y_run $x_rail $y_under
        segment metal4 0.4 $x_rail $y_under $x_dac $y_under
        jump $x_dac $y_under
        segment metal2 0.32 $x_dac $y_under $x_dac $y_dac
    }

    # nbg rises beside the column to every tail's gate line.
    set x_nbg [expr {[lindex $bias_box 0] - 2.5}]
    lassign [pin_at $pins(bias) nbg $bias_x $column_bottom] -> x_bias y_nbg
    segment metal3 0.4 $x_nbg $y_nbg $x_bias $y_nbg
    set y_high $y_nbg
    foreach entry $column {
        lassign $entry cell -> y_block
        lassign [pin_at $pins($cell) nb $column_x $y_block] -> x_nb y_nb
        segment metal3 0.4 $x_nb $y_nb $x_nbg $y_nb
        set y_high [expr {max($y_high, $y_nb)}]
    }
    segment metal3 0.4 $x_nbg [expr {min($y_nbg, $column_bottom + 1.4)}] $x_nbg $y_high

    # TIA SUPPLY
    # vdd reaches the core's rail from above, once from the la stages and once from bias. vss
    # gathers on a metal 1 line below the column and bias and goes down the left side to the core's
    # rail and the pin.
    lassign [pin_at $core vdd 0 0] -> -> y_core_vdd
    lassign [pin_at $core vss 0 0] -> -> y_core_vss
    set x_vdd [expr {$column_x - 17.0}]
    set x_vss [expr {$column_x - 20.0}]
    set x_side [expr {$core_left - 4.5}]
    set y_vss [expr {$column_bottom + 0.5}]
    set y_la_top 0
    foreach entry [lrange $column 0 2] {
        lassign $entry cell -> y_block outline
        lassign [label_rect $pins($cell) vdd $column_x $y_block] -> x1 y1 x2 y2
        rect metal2 $x_vdd $y1 $x1 $y2
        lassign [label_rect $pins($cell) vss $column_x $y_block] -> x1 y1 x2 y2
        rect metal1 $x_vss $y1 $x1 $y2
        set y_la_top $y2
    }
    segment metal2 2.0 $x_vdd [expr {$y_core_vdd + 0.5}] $x_vdd [lindex [lindex $column 2 3] 3]
    segment metal1 2.0 $x_vss $y_vss $x_vss [expr {[lindex $column 2 2] + 0.5}]
    lassign [label_rect $pins(bias) vss $bias_x $column_bottom] -> x1 y1 x2 y2
    rect metal1 $x_side $y1 $x1 $y2
    segment metal1 2.0 $x_side $y_core_vss $x_side $y2

    # The core's vdd strap runs outside its vss rail, so vss crosses it on metal 2.
    lassign [pin_at $core vss 0 0] -> x_core_vss
    rect metal2 $left_edge [expr {$y_core_vss - 0.7}] $x_core_vss [expr {$y_core_vss + 0.7}]
    foreach x [list $x_side $x_core_vss] {
        foreach dy {-0.4 0.4} {via1 $x [expr {$y_core_vss + $dy}]}
    }
    lassign [label_rect $pins(bias) vdd $bias_x $column_bottom] -> x1 y1 x2 y2
    set x_bias_vdd [expr {$x1 - 1.2}]
    rect metal1 [expr {$x_bias_vdd - 0.5}] $y1 $x1 $y2
    via1 $x_bias_vdd [expr {($y1 + $y2) / 2.0}]
    segment metal2 1.0 $x_bias_vdd $y_core_vdd $x_bias_vdd [expr {($y1 + $y2) / 2.0}]
    rect metal2 $left_edge [expr {$y_core_vdd - 0.5}] [expr {$core_left + 2.0}] [expr {$y_core_vdd + 0.5}]

    # CML SUPPLY
    set x_cml_vdd [expr {$column_x - 24.0}]
    set x_cml_vss [expr {$column_x - 27.0}]
    foreach entry [lrange $column 3 4] {
        lassign $entry cell -> y_block
        lassign [label_rect $pins($cell) vdd $column_x $y_block] -> x1 y1 x2 y2
        rect metal2 $x_cml_vdd $y1 $x1 $y2
        set y_cml_vdd [expr {($y1 + $y2) / 2.0}]
        lassign [label_rect $pins($cell) vss $column_x $y_block] -> x1 y1 x2 y2
        rect metal1 $x_cml_vss $y1 $x1 $y2
        set y_cml_vss [expr {($y1 + $y2) / 2.0}]
    }
    lassign [lindex $column 3] -> -> y_buf
    segment metal2 2.0 $x_cml_vdd $y_buf $x_cml_vdd $top
    segment metal1 2.0 $x_cml_vss $y_buf $x_cml_vss $top
    set y_cml_pins [expr {$top - 1.0}]
    rect metal2 $left_edge [expr {$y_cml_pins - 3.0}] $x_cml_vdd [expr {$y_cml_pins - 1.0}]
    rect metal1 $left_edge [expr {$y_cml_pins - 1.0}] $x_cml_vss [expr {$y_cml_pins + 1.0}]

    # INPUT, DAC CONTROLS AND OUTPUT
    # ina carries on to the left edge, and inr by the same length beside it, so that both inputs
    # keep equal wiring.
    lassign [pin_at $core ina 0 0] -> x_ina y_ina
    lassign [pin_at $core inr 0 0] -> x_inr y_inr
    set reach [expr {$x_ina - $left_edge}]
    segment metal3 0.4 $x_ina $y_ina $left_edge $y_ina
    segment metal3 0.4 $x_inr $y_inr [expr {$x_inr + $reach}] $y_inr
    foreach name {sign m5 m4 m3 m2 m1 m0 half} {
        lassign [pin_at $core $name 0 0] -> x y
        segment metal2 0.26 $x $y $x $bottom_edge
    }
    lassign [pin_at $pins(cml2cmos) dout $column_x [lindex [lindex $column 4] 2]] -> x_dout y_dout
    lassign [pin_at $pins(bias) ibias $bias_x $column_bottom] -> x_ibias y_ibias
    segment metal3 0.4 $x_ibias $y_ibias $right_edge $y_ibias

    # PINS
    pin ina metal3 $left_edge [expr {$y_ina - 0.2}] [expr {$left_edge + 0.4}] [expr {$y_ina + 0.2}]
    pin ibias metal3 [expr {$right_edge - 0.4}] [expr {$y_ibias - 0.2}] $right_edge [expr {$y_ibias + 0.2}]
    pin dout metal3 [expr {$x_dout - 0.2}] [expr {$top - 0.6}] [expr {$x_dout + 0.2}] $top
    foreach name {sign m5 m4 m3 m2 m1 m0 half} {
        lassign [pin_at $core $name 0 0] -> x
        pin $name metal2 [expr {$x - 0.13}] $bottom_edge [expr {$x + 0.13}] [expr {$bottom_edge + 0.5}]
    }
    pin vdd metal2 $left_edge [expr {$y_core_vdd - 0.5}] [expr {$left_edge + 2.0}] [expr {$y_core_vdd + 0.5}]
    set vdd_port $::shapes::port_index
    pin vss metal2 $left_edge [expr {$y_core_vss - 0.7}] [expr {$left_edge + 2.0}] [expr {$y_core_vss + 0.7}]
    set vss_port $::shapes::port_index
    piece vdd $vdd_port metal2 $left_edge [expr {$y_cml_pins - 3.0}] [expr {$left_edge + 2.0}] [expr {$y_cml_pins - 1.0}]
    piece vss $vss_port metal1 $left_edge [expr {$y_cml_pins - 1.0}] [expr {$left_edge + 2.0}] [expr {$y_cml_pins + 1.0}]

    select clear
    box values 0 0 0 0
    save rx_channel
}

channel::rx_channel
channel::write rx_channel
quit -noprompt
