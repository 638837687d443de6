# Offset drift at ff_hot

The first full run met every row but one. offset_drift read 3.19 uA at ff_hot in one of 15 samples, against the 3 uA limit. That sample had a dark offset near +13 uA and was trimmed to +26. The trim current comes from a temperature-constant reference, while the offset comes from threshold mismatch times the devices' gm, which falls by about a quarter from 27 to 125 C. A large trimmed offset therefore drifts in proportion to its size. The other 14 samples stayed within 2.5 uA, and ss_cold within 1.4 uA.

The cause is the offset spread, 4.3 uA sigma at tt in 30 samples, against the plan's 3 uA. An operating-point sensitivity run on the TIA alone (a 1 mV source in series with each gate of the active half) gave these input-referred shifts:

| Device | uA per mV | Area (um2) |
|---|---|---|
| sink (MS) | 2.86 | 300 |
| M1 | 0.22 | 3 |
| M5 | 0.20 | 0.45 |
| M_F | 0.15 | 1.2 |
| M3 | 0.13 | 5 |

Together with the first LA stage, whose offset is divided only by R_D1, this makes M5 and the LA's input pair the largest terms. Both are small to keep their nodes fast. A larger M5 cost the common-mode loop its margin at ff_cold (16 deg in the TIA-only run), so the fix is left to the mismatch work that follows: a larger first LA stage with the later stages kept small, and M5 traded against R_D5. A larger M3 (20 um2) was tried and made no difference to the spread, and it took the ff_cold loop margin to 37 deg, so it was undone.
