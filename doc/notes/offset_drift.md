# Offset drift at ff_hot

The first full run met every row but one, and the third attempt at it met it. offset_drift read 3.19 uA at ff_hot in one of 15 samples, against the 3 uA limit. That sample had a dark offset near +13 uA and was trimmed to +26. The trim current comes from a temperature-constant reference, while the offset comes from threshold mismatch times the devices' gm, which falls by about a quarter from 27 to 125 C. A large trimmed offset therefore drifts in proportion to its size. The other 14 samples stayed within 2.5 uA, and ss_cold within 1.4 uA.

The cause is the offset spread, 4.3 uA sigma at tt in 30 samples, against the plan's 3 uA. An operating-point sensitivity run on the TIA alone (a 1 mV source in series with each gate of the active half) gave these input-referred shifts:

| Device | uA per mV | Area (um2) |
|---|---|---|
| sink (MS) | 2.86 | 300 |
| M1 | 0.22 | 3 |
| M5 | 0.20 | 0.45 |
| M_F | 0.15 | 1.2 |
| M3 | 0.13 | 5 |

From these, M5 and M_F looked like the largest TIA terms. A larger M3 (20 um2) was tried first and made no difference to the spread, and it took the ff_cold loop margin to 37 deg, so it was undone.

A second attempt quadrupled the area of the LA input pairs (W=40 L=0.3 in every la_stage). The offset spread at tt stayed at -7.6 to +8.1 uA in 30 samples, while the bandwidth fell to 414 MHz at ss_hot, so that change was undone too. Enlarging M5, M1, M_F, R_D3 with R_D5, or the sink, one at a time, left sample 1 near +8 uA each time.

A sweep of that sample's operating point then placed the offset. The TIA outputs crossed at -2.9 uA of input, the LA output at -8.1 uA. The LA added 5.2 uA, which is 6 mV at its input. The pairs were not the cause, because the load resistors were (res_high_po W=1 L=1.14, 1.1 um2). The third attempt drew the LA load unit at W=3 L=5.68 (17 um2, the same 750 ohm), and the constant-gm cell's R_S with it, so gm R_L still tracks. The spread at tt fell to 3.4 uA sigma in 30 samples, and offset_drift read 0.95 uA at ss_cold and 1.88 uA at ff_hot. Bandwidth and loop margins moved by less than 2 %.
