# Drawing the amplifier, CML and bias blocks

Each block is drawn by its own script in `layout/`, with the kit's device generators and the helpers of `layout/shapes.tcl`. The failures met on the way are below, each with its cause and fix.

## Limiting amplifier stages

- LVS found M3 of la_stage in six pieces. The generator's via coverage takes a sign: "+40" keeps metal 1 on the lower 40 % of a strip, "-40" on the upper, and an unsigned "40" centres it. With "40" the straps landed on bare local interconnect. The coverage is now signed.
- With `topc 0` the generator moves the device 0.155 um off the centre of its ring, so the gate rows missed their bars. The top row stays, and its unused contacts get small metal 1 tabs for met1.6.
- A 0.4 by 0.4 um nb pin broke met3.6, so it is 0.7 by 0.4 um.
- The first extraction of la_stage put its pole at 2.10 GHz at tt against 2.83 GHz on the schematic. Long lines to pins at plus and minus 11.5 um, metal 1 gate loops for the alternating contacts of the 0.2 um gates (2.6 fF an input), line ends over the other node's risers and upright loads were the causes. The pins now sit at plus and minus 6.7 um, a poly bar joins the short gates, lines end at their own node's last contact, the loads lie on their side and the track pitch is 1.6 um. That reached 2.26 GHz. About half of what is left is in the devices themselves (strip sidewalls, gate pads, resistor heads), which the schematic does not model. `doc/notes/drawn_band.md` has the rest.

## cml_buf and cml2cmos

- nb was shorted to vss, because the tail sink's lower gate contacts sat inside the metal 1 vss rail. Each sink now stands with its ring on the rail's top edge.
- Generator cells abutted with shared rings gave mcon and metal 1 spacing errors at the joins, because each cell cuts its own contacts. Rings are now 0.5 um apart, and one painted n-well covers the pfet row.
- A resistor ring with metal 1 on its bottom and sides failed mcon spacing at the corners. Only the bottom carries metal, and each dummy unit is shorted end to end down to it.
- Metal 1 over the whole length of every strip put 6.7 fF between each cml_buf output and the tail. Covering 40 % of each strip at the end where its via lands cut that to 3.1 fF. In cml2cmos the amp node fell from 12.4 to 9.5 fF and cs from 8.0 to 6.4 fF, and the delay at 50 mV from 547/611 to 523/584 ps.
- In one ss_hot run the cml_cmos bench read a duty cycle of -1.2e6 %. ngspice drops `td` when `from` is given, so the measure of the next rising edge found the same edge again. The deck now starts that search 100 ps after the first edge.

## bias

- Magic's LU.2 flagged the middle of each 40 um nd finger, more than 15 um from a p-tap. The nd row is two identical 20 um halves with a p-tap strip between them, which keeps the width and the common centroid.
- A first draft split M1 into 1 um fingers, M6 into 2 um and M7 into 2.5 um. That moved the extracted core current by -8 %, nb by +16 mV and the pc current by +6.6 %, because narrow fingers fall in other model bins. M1, M5, M6 and M7 keep the schematic's finger widths, and every branch is within 1.2 % of the schematic.
- `expr {5 / 2}` is integer division in Tcl, so M7's fingers came out 2 um wide and LVS read W=4 against 5. Finger widths are computed in floating point.
- The vg3 riser crossed the vg3mir track on metal 3, which shorted M13's and M14's drains. Each net now turns onto its track below every wire it would cross.
- The extracted bias has 169 devices against about 30 in the schematic (the 40 units of the DAC's reference diode and their ring of 30 dummies among them). Its start-up bench took about 4.5 minutes a corner with the 100 us ramp, so the bias configuration's row ramps over 10 us; the macro's startup bench keeps the 100 us ramp.

## Common

- `shapes::pitch` gives 0.475 um for multi-finger devices with L=0.15, where the generator draws 0.48 um, so outer strips are 10 nm off. The vias are 0.32 um, so this does no harm.
- The pfet generator puts its gate contacts 0.32 um beyond the diffusion, and `shapes::gate` assumes the nfet's 0.275 um. bias.tcl places its pfet gates by its own row helper.
