# The band on the drawn blocks

The band was shaped on schematics with estimated wire loads of 5 fF on each amplifier output. Drawn and extracted, the blocks carry more than that, and the chain's -3 dB frequency fell by 9 % at every corner.

| ac bench, blocks from their own extractions | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rx_core drawn, the rest schematic, MHz | 483 | 427 | 412 | 577 | 518 |
| every block drawn, MHz | 441 | 389 | 375 | 530 | 479 |

Two poles moved.

- la_input's shaping nodes carry about 10 fF each of their own wiring beside C1 to C4, so the TIA's output pole and the third pole fell. la_input's bench (1.2 kohm sources, loaded by la_stage) read 0.574 GHz at tt against 0.638 GHz on the schematic.
- la_stage's pole fell from 2.83 to 2.26 GHz at tt and to 1.89 GHz at ss_hot, against its row's 2.0 GHz. About half of the new capacitance is in the devices themselves, which the schematic does not model. `doc/notes/block_layouts.md` has the drawing steps that took it from 2.10 to 2.26 GHz.

## la_stage's bandwidth row

| Attempt | Pole at tt (GHz) | Pole at ss_hot (GHz) | Gain at ss_hot |
|---|---|---|---|
| 1. Layout: pins at 6.7 um, a poly bar on the short gates, loads on their side, 1.6 um track pitch | 2.26 | 1.89 | 2.59 |
| 2. The bench's source corrected to the 750 ohm and vdd - 0.2 V of the stage before it. It still drove la_stage from the TIA's 1.2 kohm, its place before la_input was added | 2.28 | 1.92 | 2.61 |
| 3. R_L a tenth shorter (L=5.1 um, about 690 ohm) | 2.52 | 2.13 | 2.40 |

The third attempt meets the row at every corner. Each stage loses 0.8 dB of gain, and the chain's transimpedance falls from 87.3 to 85.9 dBohm at tt.

## la_input's MIM pairs

We shrank C1 and C2 and C3 and C4 together until the drawn channel, extracted flat with the wires between its blocks, kept 15 % above the 350 MHz row at ss_hot. The wires between blocks cost another 3 % (`doc/notes/channel_layout.md`).

| C1, C2 / C3, C4 (um) | tt (MHz) | ss_hot (MHz) | Channel at ss_hot (MHz) | Decision noise at tt (uA) |
|---|---|---|---|---|
| 2.5 / 2.8 (R_L 5.68 um) | 441 | 375 | | 0.737 |
| 2.5 / 2.8 | 448 | 381 | | 0.761 |
| 2.3 / 2.6 | 463 | 398 | | 0.793 |
| 2.2 / 2.5 | 471 | 406 | 393 | 0.808 |
| 2.1 / 2.4 | 479 | 415 | 401 | 0.824 |

We kept 2.1 and 2.4 um. The drawn channel reads 401 MHz at ss_hot, 14.5 % above the row, and 464 MHz at tt. The narrower band of the first extraction had lowered the decision noise to 0.737 uA and the model's sensitivity at tt to 12.2 uA pp. That came at the cost of the bandwidth margin, which covers the crossings outside the locked corners, so we gave the noise back.
