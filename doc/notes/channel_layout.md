# Channel layout

`layout/rx_channel.tcl` places the drawn blocks and wires them. The core sits at the origin. The column of la_input, two la_stage, cml_buf and cml2cmos stands on the core's axis above it, so that outa and outr reach la_input over the same length, and bias stands right of the column, close to the core's nb and vg3 inputs. pb and pc run down the right edge on metal 4 and under the DAC to its pins. ina leaves the core's left edge for the channel's left edge, and inr runs the same length toward the right edge, so that both inputs keep equal wiring.

The TIA's return and the CML stages' return are drawn apart. The core, bias and the la stages reach the lower vdd and vss pins on the left edge. The core's vdd rail is tapped from above by the la stages' trunk and by bias's own drop, and vss gathers on a metal 1 line below the column and bias and goes down the left side to the core's rail. cml_buf and cml2cmos have their own trunks to the upper pair of pins. The two vdd pieces meet only at the pads; the vss pieces also meet through the substrate, which Magic extracts as one net. `signoff/rx_channel.toml` lists both ports as joined.

## Failures

- LVS found vdd and vss shorted. The core's vdd strap runs outside its vss rail on the left edge, and the first vss line to the core's pin crossed it on metal 1. vss now crosses on metal 2 and drops to the rail with vias.
- LVS found ba and br unconnected: the M1 gates were joined to b only in the SPICE level above the core. `doc/notes/gate_line.md` covers the gate line now drawn in the core.
- Magic refuses a command longer than 2048 characters, and `writeall force` with the names of the channel's 73 cells was longer. `shapes::write` writes the cells twenty at a time.
- A proc named `channel::port` hid Magic's own `port` command inside the namespace, so `port make` failed. The proc is `pin_at`.
- Metal 3 landing pads of single via stacks broke met3.6 where pb and pc drop to the DAC's pins. The stack `shapes::jump` (from bias.tcl) carries 0.28 um2 of metal 3.

## Wires between the blocks

The macro's configuration simulates each block from its own extraction, so the wires between blocks are only in the channel's own configuration, which extracts the whole channel flat. The outputs of the TIA run about 96 um each from the core's side edges to la_input, and they load the TIA's output pole, one of the three poles that shape the band.

| ac bench, la_input MIMs 2.1 and 2.4 um | tt | ss_hot |
|---|---|---|
| Blocks from their own extractions, MHz | 478.6 | 414.7 |
| Channel extracted flat, MHz | 464.1 | 400.7 |

The wires between the blocks cost 3 % of the bandwidth. The channel keeps 14.5 % above the 350 MHz row at ss_hot.
