# Core layout failures

## Latch-up spacing in the DAC array

The first array had one n-tap ring round the whole n-well. Magic's full rules flagged LU.3, which wants every p+ diffusion within 15 um of an n-tap, for the inner columns of 13.4 um wide units. We put an n-tap strip between every pair of columns, which sets the column pitch at 15.0 um.

## Tcl names shared between the scripts

The scripts are sourced into one Magic session. A first draft of dac.tcl defined a global proc named grid, which replaced Magic's own command, and tia_half.tcl defines helpers such as rect and via1. Each script now keeps its procs in a namespace of its own (dac, tia).

## A planted slip that LVS already sees

The layout fault was first drawn as the replica's R_D1 2 um short (19.5 um instead of 21.5 um). LVS compares resistor lengths within 1%, so it refused the layout and no row was reached. The planted slip is now 0.2 um (0.9%), which LVS accepts and which moves the threshold at thr_code +30 from 15.0 to 17.8 uA at tt.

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
