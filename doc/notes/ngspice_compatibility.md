# Kit compatibility mode in the shared library

The command benches (trim_dc, threshold, trim_drift and model) drive ngspice through libngspice, while the plain decks run the ngspice program. signoff gives the program the kit's settings (`ngbehavior=hsa` and `ng_nomodcheck`) through a `.spiceinit` in the folder that `SPICE_USERINIT_DIR` names. The shared library never reads that file, so until now the command benches ran the SKY130 models without HSPICE compatibility.

We found this when the model bench's chain, built like the ac deck, read 87.5 dBohm and 571 MHz at tt where the ac deck reads 84.7 dBohm and 593 MHz on the same netlist. Run by hand, the same deck gave the same two answers with and without the setting. The operating point, and so every DC figure of the trim benches, had been taken with the other reading of the models.

## Fix

- `Ngspice` now sources `$SPICE_USERINIT_DIR/.spiceinit` when signoff sets it, and sets the kit's two options itself otherwise. The model bench's chain then reads 84.67 dBohm and 594.6 MHz at tt, as the ac deck does.
- With the setting, every point of a DC sweep restarts with dynamic gmin stepping. A threshold took about 0.35 s a point, and the threshold bench ran for more than 11 minutes a corner. `Receiver.threshold_ua` now bisects on separate operating points from -64 to +64 uA down to 2 nA, which takes 17 points. The threshold bench is back to about 30 s a corner, and trim_dc to about 35 s a sample.

## Effect on the figures

| Figure | Before | After |
|---|---|---|
| Threshold at +30, tt | 15.02 uA | 14.98 uA |
| Threshold at +30, ss_cold | 14.73 uA | 14.73 uA |
| Threshold at +30, ff_hot | 15.12 uA | 14.94 uA |
| trim_dc, 2 samples at ss_cold | | residual 0.15 uA at worst |

The rows of the plain decks did not change, because they always ran with the setting.
