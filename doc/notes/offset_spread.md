# Offset spread before trim

trim_dc's 30 samples gave 3.1 uA sigma at ss_cold against the plan's 3 uA. We then wrote a DC deck that sweeps the light at code 0 and reads where the TIA output, the LA output and the CML buffer output cross zero, and ran it over 64 to 300 samples at ss_cold. On the first cut it read 3.1 uA sigma at the TIA output and 4.6 uA at the buffer output, so the 30 samples had been a low draw, and the LA was the larger share.

## TIA

We found the TIA's shares by doubling one device's W and L at a time, at the same W/L, and differencing each sample against the unchanged netlist with the same seed (100 samples):

| Device | Share (uA sigma) |
|---|---|
| M5 (W=3 L=0.15) | 2.8 |
| R_D3 | 1.2 |
| M1 | 1.0 |
| cross-coupled pair | 1.0 |
| sink MS | 1.0 |
| R_D1 | 0.9 |
| M3 | 0.4 |
| R_D5 | 0.3 |

M5's threshold offset sits at node a, and R_D3 turns it into an input current, so it is worth about Delta V_T5 / R_D3. A larger M5 loads node a and cost 15 to 25 deg of common-mode margin. With the common-mode loop degenerated at pin s (see the tia_common_mode_loop note) we could raise R_D3 to about 5.2 kohm and M5 to W=4 L=0.2. The TIA's share then read 2.5 uA sigma (100 samples).

## Limiting amplifier

The same differencing gave 3.9 uA for the LA pairs and 0.6 uA for the LA loads. The first stage's pair (lvt W=20 L=0.15, 3 um2) dominates, because its offset reaches the input divided only by R_D1. Four times the pair area in all three stages brought the buffer output to 3.2 uA sigma but cut the bandwidth at tt from 820 to 480 MHz, because every stage then drove four times the gate load. A regular-threshold pair read worse (5.4 uA over 16 samples).

We made the first stage a cell of its own, la_input, with the pair at W=40 L=0.3, and kept la_stage for the other two. The spread at the buffer output fell to 3.5 uA sigma (60 samples) and the schematic bandwidth to 582 MHz at tt and 512 MHz at ss_hot.

## What is left

The spread stays above the plan's 3 uA. The next steps would be a larger R_D1, which divides every later offset but lowers the TIA output's common mode at ss_hot, or a still larger first pair, which loads the TIA output. We stopped here because the positive trim range above the default threshold (+16.75 uA) is 4.8 sigma at 3.5 uA and the residual row is met in every sample.

## With the kit's compatibility mode

The trim benches later moved to the kit's HSPICE compatibility (see the compatibility note). trim_dc's 30 samples at ss_cold now read -6.36 to +7.10 uA, sigma 3.44 uA. The model bench draws 30 mismatch samples of each block and reads 3.09 uA at ss_cold, with the TIA at 2.07, la_input at 1.60 and the later stages at 1.44 uA.

## After the quieter input stage

The input stage was resized for the noise at the decision (`doc/notes/decision_noise.md`). M3 now carries 0.2 mA through an R_D3 of 2.6 kohm, half the old value, so every gate offset of the loop reaches the input divided by less. A DC sensitivity run at ss_cold (1 mV on one gate of the active half) gives:

| Device | uA per mV | sigma of V_GS, mV | Share of the spread, uA (both halves) |
|---|---|---|---|
| M1 | 0.59 | 3.0 | 2.5 |
| M5 | 0.27 | 6.0 | 2.3 |
| M_F | 0.48 | 2.4 | 1.6 |
| MS sink | 1.96 | 0.4 | 1.2 |
| M3 | 0.52 | 1.1 | 0.8 |

The sigma of V_GS comes from 30 separate instances of each device at its own current, with the kit's mismatch on. trim_dc now reads 3.91 uA sigma over its 30 extracted samples, and the model's block samples 4.7 to 6.8 uA. Larger M1, M5 and M_F lowered the schematic spread from 5.5 to 4.6 uA but took the loop margin at ss_cold to 60 deg on the schematic, which the drawn core would not keep, so they were not used.
