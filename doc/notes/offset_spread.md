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

The input stage was resized for the noise at the decision (`doc/notes/decision_noise.md`). M3 now carries 0.2 mA through an R_D3 of 2.6 kohm, half the old value, so the gate offsets of the loop reach the input divided by less, and the cross-coupled pair turns any offset on node b into current at node a. With the sizes alone the spread rose to 5.5 uA on the schematic. The pair's tails are now split and joined by R_F with C_F across it, so the pair keeps a third of its gm at DC, and the second LA stages have twice the pair area. trim_dc reads 4.17 uA sigma over its 30 extracted samples at ss_cold, and the model's block samples 3.2 to 4.4 uA over the corners. The DC sensitivities of each device before and after are in the note on the noise at the decision.
