# Block loads and pole fits of the model

The model multiplies the fitted responses of five block runs: the TIA with its photodiode, la_input, two la_stage and cml_buf. Its -3 dB bandwidth is held within 10 % of the whole chain's.

## Each block sees the whole chain after it

The TIA run used to carry la_input as its only load, and each stage run the one stage after it. The product of the simulated block responses, before any fit, then read 3.5 % above the chain at tt and 5.5 % above it at ss_cold. The TIA was the cause. At ss_cold its own bandwidth was:

| TIA load | TIA -3 dB |
|---|---|
| la_input alone | 661 MHz |
| la_input loaded by la_stage | 648 MHz |
| every stage after it, down to cml2cmos | 618 MHz |
| the chain's own TIA output | 618 MHz |

The input admittance of each differential pair follows its gain through the Miller capacitance, and that gain rolls off with the pair's own load, so the admittance at the TIA outputs depends on every stage after them. With one stage as the load, the split alone used up half of the 10 % row.

Every block run of the model bench is now loaded by the rest of the chain, as in the macro (`load_chain` in the bench). The product of the simulated block responses is then within 0.4 % of the chain at all five corners.

## Pole fits

Each block takes the fewest poles whose fit stays within a share of its gain below 3 GHz:

- A stage starts from one pole and is held to 3 %. la_input's RC filter adds a real pole, and a one-pole fit then misses by 12 to 21 % (a synthetic stage with its RC pole between 0.6 and 8 GHz and the pair's pole at 3.5 GHz), so it takes two. On this netlist la_input takes two poles at four corners, the second one far out (20 to 50 GHz).
- The TIA starts from its input pole and the local loop's pair, and is held to 10 %. Its photodiode network and loop leave zeros that no all-pole fit follows closely. A fourth pole halves the miss at 3 GHz but moves the chain's bandwidth by +1.4 to +8.5 %, because it trades accuracy at the band edge for accuracy at 3 GHz. The three-pole fit misses by 4.7 to 8.8 %.
- An order whose fit leaves a pole in the right half plane is passed over, and where no order meets its share the closest fit is kept if it stays within 10 %.

## Results

Model bench on this netlist, one run per corner:

| Corner | Chain | Model | Error | TIA poles | la_input poles |
|---|---|---|---|---|---|
| tt | 594.6 MHz | 595.4 MHz | 0.1 % | 3 | 2 |
| ss_cold | 550.1 MHz | 577.0 MHz | 4.9 % | 3 | 2 |
| ss_hot | 543.6 MHz | 548.1 MHz | 0.8 % | 3 | 2 |
| ff_cold | 730.5 MHz | 688.1 MHz | 5.8 % | 3 | 1 |
| ff_hot | 595.7 MHz | 592.9 MHz | 0.5 % | 3 | 2 |

The remaining error is the TIA fit's. The same blocks with a four-pole TIA give 1.4 to 8.5 %, and the old single-stage loads with the old fits gave 0.6 to 5.9 %.
