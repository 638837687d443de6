# CPU time of the drawn blocks

signoff's extraction writes every finger and every unit as a device of its own. With all six blocks drawn, the macro's netlist held 540 transistors and resistors against about 280 with rx_core alone drawn, and the sign-off of signoff/sylrx.toml took 130 CPU-minutes for its rows (17 minutes on 8 cores) against about 45 before. The slowest benches grew more than the count. One operating point of the trim deck took 0.54 s against 0.27 s with the other blocks on their schematics, and the receive transient took 235 s at tt against 163 s with bias alone on its schematic. The extracted bias has 169 devices, of which the DAC reference diode's 40 units and their 30 dummies make 70.

| Bench, sum over its runs | CPU, s |
|---|---|
| trim_drift (30 runs) | 2281 |
| model (5 corners) | 1451 |
| receive (5 corners) | 1392 |
| trim_dc (30 samples) | 1279 |
| startup (5 corners) | 679 |
| sensitivity_eye (5 corners) | 509 |
| the rest | 340 |

## Merged netlists

Parallel devices of one model and size (the fingers of a transistor, the units of a mirror, dummies on one rail) are one device in the schematic and many in the extraction. `make extracted` has signoff extract each drawn block from the block's own configuration and merges its parallel devices into one instance with m and mult set to their count (`python/sylrx/merge.py`). Every net and capacitor stays. The kit's models divide the mismatch draw by sqrt(w l mult), so one draw for the merged instance has the spread of its fingers together. signoff matches the merged netlist against the schematic before every run. The macro's netlist falls from 540 devices to 155.

The same benches on both netlists, every corner (`signoff sim signoff/sylrx.toml ... -D netlists=` runs signoff's own extraction):

| Figure | Own extraction | Merged |
|---|---|---|
| transimpedance, dBohm | 84.117 to 88.140 | the same |
| bandwidth, MHz | 414.729 to 566.516 | 414.730 to 566.516 |
| peaking, dB | 0 to 0.192 | the same |
| loop phase margin, deg | 52.5909 to 83.0499 | 52.5901 to 83.0499 |
| decision noise, uA | 0.704875 to 0.957542 | 0.704879 to 0.957544 |
| threshold at code +30, uA | 14.7109 to 15.1094 | the same |
| receive eye, UI | 0.9177 to 0.978 | the same |
| receive power, mW | 5.55503 to 13.3194 | 5.55502 to 13.3194 |
| receive run time, s a corner | 242 to 269 | 47 to 51 |

The mismatch benches draw other samples from the merged netlist, because it has fewer random draws. Their spread was compared on 240 seeds of each netlist at ff_cold, with the mismatch on, for the TIA with its bias and la_input load and for one la_stage with both inputs tied:

| Output offset, sigma over 240 samples | Own extraction | Merged |
|---|---|---|
| TIA, outa - outr, mV | 3.86 | 4.01 |
| la_stage, mV | 8.67 | 8.84 |

240 samples resolve a sigma to about 5 %, so the two agree. Reloading a netlist for each sample also costs memory in libngspice, which kept 9.6 GB after 30 loads of the finger netlist and 2.6 GB after 30 loads of the merged one.

## Counts

The trim decks also search with fewer operating points, with the same resolution where a row is judged.

- trim_dc reads the offset before trim near the level that the trimmed code cancels (12 points instead of 18), and no longer reads the DAC's full scales in every sample, which the threshold bench prints at every corner.
- trim_drift reads the temperatures outward from 27 C, each offset first within 0.5 uA of its neighbour's, at 0.01 uA (9 points instead of 18).
- The threshold bench searches near the expected levels.

A search that finds no edge in its bracket goes on over the whole span, so a bracket only saves points. The DC operating points of this circuit need gmin stepping from any start, a DC sweep's points included, so each costs about the same.

After both changes the sign-off of signoff/sylrx.toml took 25.6 CPU-minutes (5.5 minutes on 8 cores), its faults included.
