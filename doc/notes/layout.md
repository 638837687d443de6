# Core layout failures

## Latch-up spacing in the DAC array

The first array had one n-tap ring round the whole n-well. Magic's full rules flagged LU.3, which wants every p+ diffusion within 15 um of an n-tap, for the inner columns of 13.4 um wide units. We put an n-tap strip between every pair of columns, which sets the column pitch at 15.0 um.

## Tcl names shared between the scripts

The scripts are sourced into one Magic session. A first draft of dac.tcl defined a global proc named grid, which replaced Magic's own command, and tia_half.tcl defines helpers such as rect and via1. Each script now keeps its procs in a namespace of its own (dac, tia).

## A planted slip that LVS already sees

The layout fault was first drawn as the replica's R_D1 2 um short (19.5 um instead of 21.5 um). LVS compares resistor lengths within 1%, so it refused the layout and no row was reached. The planted slip is now 0.2 um (0.9%), which LVS accepts. With the split tails it moves the threshold at thr_code +30 from 15.00 to 16.96 uA at tt (17.11 uA with the single tail, 17.8 uA in the first floor plan).

## Replica input capacitance

The extracted core carried 166 fF of wiring capacitance on inr against 52 fF on ina, not counting the MIM's own value. Nearly all of the difference lay between inr and vdd (111 fF against 1.5 fF).

About 100 fF came from the top-plate contact that the MIM generator draws. It covers the whole plate (16.0 by 16.0 um of each 16.4 um unit) and is covered in metal 4. Magic's capacitance rules have no entry for capm, so they see that metal 4 straight over the metal 3 bottom plate and add 84 aF/um2 plus the edge fringe, 24.6 fF a unit. In silicon the top plate lies between the two metals, and the model's area and perimeter terms already cover the plates, so this term should not be counted. The other 15 fF came from the core's own wiring around the array. The metal 3 vdd ties through the gaps, with a metal 4 bar laid over one of them, added about 10 fF to vdd. The metal 4 past the plates' ends and a 25 um riser across the DAC array added about 5 fF to vss and pb.

We now paint the four units in `rx_core.tcl` instead of using the generator, with the same plates (16.4 by 16.4 um, the bottom plate 0.2 um beyond the top plate, 1.2 um between bottom plates). Each top plate has small contacts (0.72 um, four cuts) at its inner corners only. The lower units have one at the top, the upper units one at the bottom and one at the top. Short metal 4 joins them across the gaps, and a 2.5 um riser reaches the replica's input wire. The array sits 1.5 um below that wire (capm.2b asks for 1.2 um to other metal 3) and is centred just beside the replica half's input, so the riser lands on the wire. The metal 3 vdd tie stops short of the joints.

The table gives the sum of Magic's capacitors on each net.

| Net | Before (fF) | After (fF) |
|---|---|---|
| ina | 51.6 | 51.6 |
| inr | 166.4 | 53.0 |
| outa, outr | 10.11, 10.11 | 10.11, 10.11 |
| aa, ar | 6.78, 6.77 | 6.78, 6.77 |
| ba, br | 6.03, 6.27 | 6.03, 6.27 |
| ga, gr | 2.86, 2.86 | 2.86, 2.86 |

The 1.5 fF left on inr is the six contacts and their joints. Junctions are in the device models and not in the table. They match, except for the DAC's half-unit switch, whose drain is on ina in the schematic too.

Both DRC decks report zero errors and LVS matches. At tt, threshold_code_30 stays at 14.98 uA, the transimpedance at 84.67 dBohm and the peaking at 0 dB, while the bandwidth moves from 593.3 to 591.1 MHz. The loop margin at ss_cold moves from 62.1 to 61.9 deg. The planted R_D1 slip reads 17.81 uA at thr_code +30 and is still caught.

Note that the model's value for the four units is 2.19 pF at tt, not 2.15 pF, because the model adds 0.19 fF/um of perimeter. It is 2.47 pF with cap high (the ss corners) and 1.93 pF with cap low (the ff corners), while the benches' photodiode and pad stay at 2.15 pF. The replica input is therefore 40 fF heavier than the active input at tt, 320 fF heavier at ss and 220 fF lighter at ff. The layout follows the schematic's size, which LVS holds to 1 %.

## Floor plan for the larger input stage

The quieter input stage (M3 80/0.15 in 16 fingers, R_D3 2 um wide, the sink 40 um, the M_F pair 10 um, the tail 5 um) no longer fit the old floor plan, which stood the sink under three columns with R_D1 upright and made the halves 62 um tall. The DAC sets the core's width, so we now draw each half in three low rows on the vss rail. The transistors come first (M1, MS, M3 and M5 from the outer edge), then R_D1 and R_D5 lying on their side, then R_D3. The pair and the tail stand level on the centre line, on the common-mode resistor, which lies under them. The b tracks run through the centre of MFA and MFR, so the crossed gate wires keep equal lengths. The core shrinks from 126.9 by 184.6 um (23,426 um2) to 126.9 by 144.4 um (18,322 um2).

M3 has the input on its eight inner strips and node a on the nine outer ones. LVS swaps source and drain freely, and the extracted input carries 13.2 um2 of M3 diffusion against 14.7 um2 the other way round. M3 sits next to M5 and the pair, which keeps node a short. The input strap runs from M1 over MS to M3, and the input leaves for the DAC between MS and M3.

## Strip coupling in M3

With the generator's full metal 1 on every strip, the 16 strips of M3 put 13.5 fF between the input and node a (1.1 fF in the old two-finger M3). We set the generator's via coverage to 40 %, so that metal 1 covers only the lower part of each input strip and the upper part of each node a strip, where the straps land. The coupling fell to 6.3 fF. The rest lies between the local interconnect strips, which stay full length for the diffusion contacts. M1 gets the same split, and ina to outa fell from 3.3 to 1.6 fF.

## Wiring and the local loop

The local loop loses much of its margin to wiring. We ran the loop deck at ss_cold on the extracted netlist of the single-tail pair with groups of Magic's capacitors deleted.

| Loop deck at ss_cold | Phase margin (deg) |
|---|---|
| Schematic | 84.9 |
| Extracted, as drawn | 67.5 |
| No capacitor on node a | 77.0 |
| No capacitor on node b | 73.6 |
| No capacitor on the input | 69.8 |
| No coupling between node a and the input | 70.7 |
| No coupling between nodes a and b | 69.0 |
| No wiring capacitor at all | 81.7 |

Most of the cost is coupling that the devices themselves bring (M3's strips, node a beside the tail in the 10 um M_F, the b wires across the pair), not track length. Node a fell from 26.5 to 15.4 fF between the first floor plan and this one, yet the margin moved by only 0.2 deg. We also drew MFA and MFR as two 5 um fingers, which LVS merges and which halves their drain area on node a. The margin stayed at 67.1 deg, and the extracted pair no longer simulated the schematic's single finger (the loop gain moved from 7.65 to 7.77 dB), so we kept one finger.

## Split tails and the degeneration row

The pair now has two tails, MTA and MTR (2.5/2.5 each), with R_F (1 by 25 um) and two 5 by 5 um MIM units between their drains ta and tr. The tails are one two-finger device lying on its side in the old tail's place, with vss on the shared middle strip, tr on the top strip and ta on the bottom one, so that they are mirror images about the source. Each drain strip runs on metal 2 to the source strip of its M_F. R_F and C_F did not fit in the pair's column, so they lie in a row above the vdd rail. R_F runs straight across the centre line with tr at its left end and ta at its right, and the MIM units stand above it side by side, CFR left and CFA right. Metal 4 risers at x = -2.35 and +2.35 um carry tr and ta up to the row. Each lands on the top-plate contact of the unit above it and feeds R_F through a metal 2 spur. Each bottom plate has a short metal 3 tab at its inner corner, and metal 4 links it to the riser on the far side, the two links at different heights. The row adds 7.5 um to the core's height.

The units are painted like the replica's, with one small top-plate contact each. They stand over nothing but their own plates, so the older KLayout deck's capm.10 (a MIM straddling poly, li or metal 1) finds nothing there. Magic's capm.11 asks for 1.34 um from a MIM to unrelated metal 3, which sets the gap between R_F's spurs and the units. The older KLayout deck reports its m3.3ab at zero distance where a tab leaves a bottom plate, as it does at the replica's vdd ties. That rule is meant for the space between a wide plate and another wire, and neither deck that signoff runs reports it.

These steps kept the capacitance on nodes a and b at or below that of the single-tail pair.

- The nb and vg3 risers stood at x = -3 and +3 um, where the MIM units now are. At x = 6.5 um they crossed the halves' a and b tracks, which added about 0.1 fF to each of those nodes, and at 12 um they still added 0.05 fF to node a beside the end of R_D3. They now rise at x = 18 um, clear of the halves' a and b wiring and of R_F.
- With the tails' bottom level with those of MFR and MFA, as the old tail's was, ta carried 10.45 fF and tr 9.56 fF. The nb wire and the source connection lay beside ta only. Centred on the b tracks, with gate bars on both sides and both risers leaving from the same height, the tails gave 9.44 and 9.22 fF.
- Centred on the b tracks, the tails put ba at 6.72 fF and br at 6.61 fF, because the ba wire runs over the upper gate for its whole length. One micrometre lower, both read 6.66 fF.
- The ba wire to MFA's top gate runs 0.24 um below the vdd rail, which gave 0.34 fF between ba and vdd. The rail is 0.6 um tall across the pair instead of 1.0 um, which leaves 0.17 fF there, and ba fell by 0.14 fF.
- We tried R_F 1.06 um lower, with its ring on the rings of MFR and MFA. The rings' contacts collided, the spurs came within 0.12 um of the rail, and ta and tr gained 0.9 fF, so R_F stays 0.3 um above the rail.

## Results

Both DRC decks report zero errors and LVS matches. The core measures 126.9 by 151.9 um (19,275 um2), against 126.9 by 144.4 um (18,322 um2) with the single tail. The table gives the sum of Magic's capacitors on each net.

| Net | Single tail (fF) | Split tails (fF) |
|---|---|---|
| ina, inr | 42.4, 43.9 | 42.38, 43.87 |
| outa, outr | 5.94, 5.94 | 5.93, 5.93 |
| aa, ar | 15.44, 15.46 | 15.42, 15.45 |
| ba, br | 6.66, 6.88 | 6.52, 6.65 |
| ga, gr | 2.83, 2.83 | 2.83, 2.83 |
| tail | 7.09 | |
| ta, tr | | 9.51, 9.30 |

The replica input is still 1.5 fF heavier than the active one, from the MIM's contacts and joints. C_F's own 108 fF is in the model and not in the table.

| Bench on the extracted core | Corner | Extracted | Schematic |
|---|---|---|---|
| ac, transimpedance (dBohm) | tt | 87.05 | 87.03 |
| ac, bandwidth (MHz) | tt | 482.7 | 479.4 |
| ac, peaking (dB) | tt | 0 | 0 |
| ac, transimpedance (dBohm) | ss_hot | 85.88 | 85.87 |
| ac, bandwidth (MHz) | ss_hot | 411.8 | 406.2 |
| ac, peaking (dB) | ss_hot | 0 | 0 |
| loop, phase margin (deg) | ss_cold | 60.2 | 72.7 |
| loop, phase margin (deg) | ff_cold | 54.7 | 68.6 |
| loop, phase margin (deg) | tt | 71.0 | |
| loop, phase margin (deg) | ss_hot | 75.0 | |
| loop, phase margin (deg) | ff_hot | 84.3 | |
| threshold_code_30 (uA) | tt | 15.00 | |
| threshold_code_30 with the R_D1 slip (uA) | tt | 16.96 | |

The schematic column runs the same decks with rx_core from its schematic. The drawn core now loses 12.5 deg of loop margin at ss_cold and 13.9 deg at ff_cold, against 17.4 and 18.0 deg with the single tail (67.5 against 84.9 deg, 58.6 against 76.6 deg). The noise bench and the other corners of the ac bench were not run on this layout.
