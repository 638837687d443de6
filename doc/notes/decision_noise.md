# Noise at the decision

The comparator sees the noise of the whole chain, not the 350 MHz of the noise row. The TIA's input-referred density rises with the square of frequency above about 30 MHz, because the input stage's voltage noise acts across the photodiode's 2 pF, its 0.15 pF pad and the input node's own capacitance. The figure that sets the sensitivity is therefore `decision_noise`: a .noise run of the whole macro from the photocurrent to the CML buffer output, integrated from 1 kHz to 10 GHz over the 1 MHz transimpedance.

## Where the noise came from

`make noise-sources` runs `benches/noise_sources/noise_sources.py` on the extracted core at tt and ss_hot. It integrates every device's contribution to the decision, refers it to the input, and groups the core's devices by role (an extracted device is known by its nets). The last column is each source's density at 50 MHz, which is the white floor.

Before the redesign (the core as landed before this work, run with the same bench):

| Source | uA rms, tt | Share, tt | pA/rtHz at 50 MHz, tt | uA rms, ss_hot | Share, ss_hot |
|---|---|---|---|---|---|
| M3 replica | 1.599 | 37.8 % | 4.1 | 1.605 | 35.4 % |
| M3 active | 1.438 | 30.6 % | 3.7 | 1.492 | 30.5 % |
| M_F pair | 0.926 | 12.7 % | 3.8 | 0.990 | 13.4 % |
| R_D3 replica | 0.502 | 3.7 % | 1.7 | 0.520 | 3.7 % |
| R_D3 active | 0.459 | 3.1 % | 1.7 | 0.488 | 3.3 % |
| M5 replica | 0.424 | 2.7 % | 1.7 | 0.489 | 3.3 % |
| M5 active | 0.401 | 2.4 % | 1.7 | 0.476 | 3.1 % |
| MS sink replica | 0.302 | 1.4 % | 10.5 | 0.282 | 1.1 % |
| MS sink active | 0.298 | 1.3 % | 10.4 | 0.291 | 1.2 % |
| M1, R_D5, rpd, bias and the rest | 0.54 | 4.2 % | | 0.58 | 4.0 % |
| total | 2.599 | 100 % | 18.4 | 2.700 | 100 % |

Two things stand out:

- M3, the common-gate device at the loop's input, made two thirds of the noise. It ran at 0.1 mA in strong inversion (W=10, L=0.5, gm/I of 9.7), so its voltage noise, 4kT gamma / gm3, was about 5 nV/rtHz a half.
- The white floor was 18.4 pA/rtHz, and the two sinks made 15 pA/rtHz of it. The kit's model gives the L=2.5 sink about twice the long-channel 4kT (2/3) gm (10.5 pA/rtHz at 3.1 mS against 5.8). R_D1 adds 4kT/R of 3.7 pA/rtHz a half.

## What was changed

| Device | Before | After | Why |
|---|---|---|---|
| M3 | W=10 L=0.5, 0.1 mA | W=80 L=0.15, 0.2 mA | gm/I of 19 in moderate inversion and twice the current give 4 mS |
| R_D3 | W=1 L=16, 5.2 kohm | W=2 L=16, 2.6 kohm | the drop across it sets M3's current |
| M_F pair | W=4, 10 uA each | W=10, 25 uA each | gm_F R_D3 near A/4 again, so the differential loop gain stays near its old value |
| MT | one diode (20 uA) | 2.5 diodes (50 uA) | M_F's current |
| MS sinks and every nb device | W=120 (sink), W=6 (diode) | W=40, W=2 | the same 0.43 mA at 0.5 V of overdrive, which halves gm and the sink's white noise |
| la_input | no filter | MIM pairs across its inputs (2 x 2.5 x 2.5 um) and outputs (2 x 2.8 x 2.8 um) | the TIA output pole with R_D1, and a third pole with R_L |
| M_F tails | one tail | two tails of 25 uA joined by R_F (8 kohm) and C_F (2 x 5 x 5 um) | the pair's gm falls by three at DC and is whole from about 0.6 GHz |
| la_stage pair | W=20 L=0.15 | W=30 L=0.2 | half the second stage's offset; the stage's pole stays at 2.6 GHz (tt) |

The total sink current is unchanged. M1's share of it fell from 0.3 to 0.2 mA, so the TIA output sits higher (1.25 V at ss_cold against 0.95 V needed by la_input). The input node sits at 0.48 V at tt and 0.42 V at ss_cold, which leaves the sink saturated at 0.5 V of overdrive. The supply power at tt stayed near 8.7 mW.

After the redesign, extracted core, `make noise-sources` on the landed layout:

| Source | uA rms, tt | Share, tt | pA/rtHz at 50 MHz, tt | uA rms, ss_hot | Share, ss_hot |
|---|---|---|---|---|---|
| M3 replica | 0.439 | 27.6 % | 1.8 | 0.464 | 26.6 % |
| M3 active | 0.390 | 21.8 % | 1.7 | 0.417 | 21.4 % |
| M5 replica | 0.234 | 7.8 % | 3.2 | 0.275 | 9.3 % |
| M_F pair | 0.232 | 7.7 % | 1.8 | 0.263 | 8.5 % |
| M5 active | 0.210 | 6.3 % | 3.2 | 0.255 | 8.0 % |
| MS sink replica | 0.192 | 5.3 % | 7.6 | 0.171 | 3.6 % |
| MS sink active | 0.187 | 5.0 % | 7.6 | 0.173 | 3.7 % |
| R_D3 replica | 0.130 | 2.4 % | 2.3 | 0.143 | 2.5 % |
| R_D3 active | 0.124 | 2.2 % | 2.3 | 0.136 | 2.3 % |
| M1, R_D1, R_D5, rpd, bias and the rest | 0.34 | 16.3 % | | 0.37 | 16.1 % |
| total | 0.835 | 100 % | 14.8 | 0.900 | 100 % |

The decision noise fell from 2.60 to 0.84 uA at tt and from 2.70 to 0.90 uA at ss_hot. Most of that came from the band (the chain kept half its gain at 1 GHz before, and now falls by about 8 dB there and 17 dB at 2 GHz), and the rest from M3's lower voltage noise. The white floor fell from 18.4 to 14.8 pA/rtHz, with the sinks now at 7.6 pA/rtHz each and R_D1 at 3.9.

## The attempts

Each step was run on the schematic with the ac, loop and decision-noise decks at the five corners and trim_dc at ss_cold. Offsets are sigma over the samples given.

| Step | decision_noise tt / ss_hot, uA | bandwidth tt / ss_hot, MHz | worst loop margin | offset sigma, uA | Outcome |
|---|---|---|---|---|---|
| as landed | 2.47 / 2.61 | 582 / 512 | 68 deg | 3.49 (12) | |
| 1: M3 W=80 L=0.15, R_D3 halved, la_input filter, sinks at 0.5 V | 0.85 / 0.89 | 450 / 371 | 39.7 deg (ss_cold) | | loop row fails; bandwidth at ss_hot under 403 MHz |
| 2: as 1 with M_F for A/4, R_D3 at 1.6 kohm | 0.79 / 0.83 | 484 / 407 | 91 deg | 7.1 (12) | offset spread more than doubled, rejected |
| 3: as 2 with R_D3 at 2.6 kohm over 32 um2 | 0.90 / 0.94 | 485 / 403 | 77 deg | 5.53 (30) | 0.97 / 1.01 uA extracted; offset too large for the trim range |
| 4: as 3 with the pair degenerated at DC, la_stage W=30 L=0.2, filter retuned (landed) | 0.78 / 0.85 | 479 / 406 | 69 deg | 4.04 (60) | landed |

Other steps that were run and not kept:

- R_D3 left at 5.2 kohm with M3 at W=80: 1.25 uA at tt, with 38 deg of loop margin at ff_cold.
- M3 at W=160: more gm/I buys little, and the added capacitance raises the noise (0.98 against 0.90 uA).
- A PMOS source feeding node a beside R_D3, so that M3 runs at 0.25 to 0.3 mA with R_D3 at 4 to 5.5 kohm: 0.97 to 1.06 uA. At 1 GHz node a is set by its capacitance, and M3's noise referred to the input grows with R_D3 there.
- Larger M1, M5 and M_F for a lower offset (M1 W=30 L=0.2, M5 W=6 L=0.3, R_D5 L=5): 4.65 uA of offset (30 samples) against 5.53, for 0.96 uA of noise and 60 deg of schematic loop margin at ss_cold. The drawn core loses about 17 deg against the schematic at ss_cold (67.5 against 84.9 deg for the landed sizes), so that step would not hold 45 deg once extracted.
- Band shaping alone, with the old input stage: 16 uA pp at best while the bandwidth row holds.

The filter was placed by a sweep of the two MIM pairs: at a given bandwidth at ss_hot the noise varies by only a few per cent over the split between the TIA output pole and the third pole. The sizes keep ss_hot at 412 MHz on the extracted core, 15 % over the bandwidth row. The R and C corners move both RC poles, so the bandwidth runs from 412 MHz at ss_hot to 577 MHz at ff_cold, and the noise at tt pays for that spread.

## Trade against the offset

M3's current is the drop across R_D3 over R_D3, and the drop is limited by node a's level at ss_cold. A lower noise therefore wants a smaller R_D3, but the gate offsets of the loop reach the input divided by R_D3. The cross-coupled pair made it worse: any offset on node b drives M_F, whose current goes straight into node a of the other half. A DC sensitivity run at ss_cold (1 mV on one gate of the active half) read, in uA per mV:

| Device | Step 3 | Landed | sigma of V_GS, mV |
|---|---|---|---|
| M1 | 0.59 | 0.25 | 3.0 |
| M5 | 0.27 | 0.30 | 6.0 |
| each M_F | 0.48 | 0.13 | 2.4 |
| M3 | 0.52 | 0.19 | 1.1 |
| MS sink | 1.96 | 1.96 | 0.4 |

The sigma of V_GS comes from 30 separate instances of each device at its own current, with the kit's mismatch on. The pair's job is at the loop's crossover, not at DC, so its tails were split and joined by R_F, with C_F across it: the pair's gm falls by about three at DC and is whole again from about 0.6 GHz. That cut the M1, M3 and M_F terms by two to four, and with the larger second LA stages the spread before trim came back from 5.5 to 4.0 uA on the schematic (60 samples) and 4.17 uA over trim_dc's 30 extracted samples. The model's trim yield is then 99.994 % or more at every corner. M5 is now the largest term, and a larger M5 (W=6 L=0.3) would bring the spread to 3.5 uA but leaves 61 deg of schematic loop margin at ff_cold, which the drawn core would not keep above 45 deg.

The drift from a 27 C trim fell with the spread, from 1.04 to 1.13 uA at worst in trim_drift (1.38 uA at step 3) and 0.77 to 0.90 uA in the model's samples.

The 450 MHz stretch is given up at ss_cold (427 MHz) and ss_hot (412 MHz) for the noise. Opening the filter until ss_hot reads 470 MHz (la_input's MIM pairs at 2 and 1.5 um) raises the decision noise at tt from 0.78 to 0.92 uA on the schematic, about 1.3 uA pp of sensitivity.

## Result

The 0.60 uA goal of the decision-noise row and the 12 uA pp stretch row are missed after the four attempts above: 0.84 uA and 14.3 uA pp at tt on the extracted core. Both stay in `signoff/pending` with their best figures. M3's voltage noise across the input capacitance is still half of the noise at the decision, M5 and the pair a third. Reaching 0.60 uA needs about 40 pA/rtHz of rising density at 1 GHz and a white floor near 14 pA/rtHz; the next steps are more current in M3 without a smaller R_D3 (node a's level at ss_cold is the limit) and a faster node a, so that M5's share falls.
