# M1 gate line of the drawn core

The core brings each M1 gate (ga, gr) to a pin of its own beside b (ba, br), so that the loop bench can break the local loop there. Until the channel was drawn, the join of ga to ba and gr to br existed only in the hand-written SPICE above the core. The extracted core therefore had no wire between M1's gate, at the outer edge of each half, and node b at M5's drain by the pair, about 40 um away. The channel's first LVS run found ba and br unconnected.

We now draw the gate line in the core. It leaves M1's gate stack on metal 4, runs between the transistor row and the resistor rows below the nb and vg3 risers, and ends in the ga or gr pin 0.8 um below b's pin, so that the loop bench's break keeps the line's load on the gate side. The channel joins each pin to b with a 1 um stub and a via.

| Net, extracted core | Before (fF) | With the gate line (fF) |
|---|---|---|
| ga, gr | 2.83, 2.83 | 7.64, 7.65 |
| ga to vss, nb, vg3 | 1.76, 0.06, 0 | 4.61, 0.86, 0.50 |
| ga to aa | 0 | 0.27 |
| ba, br | 6.52, 6.65 | 6.62, 6.76 |

The loop bench on the extracted core, driven from the drawn bias and loaded by the drawn la_input, reads 68.9 deg at tt (71.0 before), 57.6 deg at ss_cold (60.2) and 52.3 deg at ff_cold (54.7).
