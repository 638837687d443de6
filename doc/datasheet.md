# sylrx datasheet

sylrx is a DC-coupled 500 Mb/s optical receiver hard macro on SKY130 1.8 V devices, for a large-area photodiode on plastic fibre. A pseudo-differential common-gate TIA with a replica half and a cross-coupled active-feedback pair in its local loop converts the photocurrent. A three-stage limiting amplifier, a CML buffer and a CML-to-CMOS converter follow, with nothing AC-coupled. A signed 6-bit trim DAC with a 0.5 uA LSB sets the decision threshold, and the trim logic finds the dark offset once in production by a successive-approximation search, adds the threshold code and returns the sum for the fuses.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ina | analog in | photodiode anode; photocurrent flows into ina |
| ibias | analog in | 20 uA reference current into the macro, from a source that stays at or below vdd (the rows hold with a PMOS mirror on vdd). The pin sits at 0.54 V (ff_hot) to 0.66 V (ss_cold), 0.96 to 1.44 V below vdd |
| dout | out | CMOS data, high for light |
| clk | in | trim clock, 50 MHz |
| rst_n | in | asynchronous reset, active low; clears the trim code only |
| trim_start | in | starts the search, with the input dark |
| thr_code[6:0] | in | signed threshold code (+30 for 15 uA in production, the fused code in use) |
| code_out[6:0] | out | sat(c + thr_code), for the fuses |
| trim_done | out | search finished and the fused code applied |
| vdd, vss | supply | 1.62 to 1.98 V; each in two pieces on the channel's left edge, the lower pair for the TIA, bias and la stages, the upper pair for cml_buf and cml2cmos, joined at the pads |

## Conditions

Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 125 C, high R and C), ff_cold and ff_hot (1.98 V, -40 and 125 C, low R and C). The bench supplies the photodiode (2 pF, 20 ohm, 0.15 pF pad), the 20 uA reference from a PMOS mirror on vdd (pfet_01v8_lvt W=8 L=2 on both sides, 20 uA into its input), and PRBS7 at 500 Mb/s with 30 uA pp. The mirror cannot lift ibias above vdd, and it delivers 19.94 uA (ss_cold) to 20.48 uA (ff_hot) into the pin. Start-up from this source is shown by the reference_start rows. After a 200 ns supply ramp with a 1 us brown-out, after a 50 us ramp, and from the reference's zero-current state at full supply, the bias lines reach their operating point and one PRBS7 period at 30 uA pp decodes with no error. The supply power includes the mirror's 40 uA.

## Results

Every figure below comes from one run of `signoff run` on every configuration in `signoff/`, the run that CI repeats on each landing (a clean clone of 8f956d5). signoff/sylrx.toml ended SIGNOFF OPEN, with only the decision-noise row at tt failing, and that row is in the pending list; every other configuration ended SIGNOFF PASS. "extracted" means the whole macro as transistors with every block simulated from its extracted layout, its parallel fingers merged (`doc/notes/extracted_cpu.md`), and "model" the Python model fitted to block runs of the same corner. The macro's rows take each block from its own extraction; the channel's row repeats the small-signal rows on the channel extracted flat, with the wires between the blocks.

| Row (limit) | Bench | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBohm (>= 74) | ac | extracted | 85.9 | 84.9 | 84.1 | 88.1 | 84.3 |
| -3 dB bandwidth, MHz (>= 350; 450 stretch) | ac | extracted | 479 | 428 | 414 | 568 | 513 |
| Peaking, dB (<= 1.5) | ac | extracted | 0.00 | 0.20 | 0.00 | 0.00 | 0.00 |
| Same three rows on the channel extracted flat, dBohm / MHz / dB | ac (signoff/rx_channel.toml) | extracted | 85.9 / 464 / 0.00 | 84.9 / 416 / 0.19 | 84.1 / 400 / 0.00 | 88.1 / 551 / 0.00 | 84.3 / 500 / 0.00 |
| Input noise to 350 MHz, uA rms (<= 0.8, .noise estimate) | noise | extracted | | | 0.330 | | |
| Noise at the decision to 10 GHz, uA rms (<= 0.60 at tt, own row, .noise estimate) | decision_noise | extracted | 0.824 (missed) | 0.705 | 0.903 | 0.799 | 0.960 |
| Bit errors, PRBS7 after the clocked search (0) | receive | extracted | 0 | 0 | 0 | 0 | 0 |
| Search completes, code check within 0.5 uA (1) | receive | extracted | 1 | 1 | 1 | 1 | 1 |
| Eye opening, UI (>= 0.7) | receive | extracted | 0.964 | 0.915 | 0.969 | 0.962 | 0.982 |
| Bit errors at 12 uA pp, thr_code +12 over the 27 C code (0, own row) | sensitivity_eye | extracted | 0 | 0 | 0 | 0 | 0 |
| Eye opening at 12 uA pp, UI (>= 0.7, own row) | sensitivity_eye | extracted | 0.967 | 0.936 | 0.985 | 0.966 | 0.974 |
| Supply power, mW (<= 16) | receive | extracted | 8.61 | | | | |
| Local loop phase margin, deg (>= 45) | loop | extracted | 69.2 | 58.1 | 73.6 | 52.4 | 82.9 |
| Local loop gain, dB (printed) | loop | extracted | 14.1 | 15.4 | 12.6 | 15.9 | 11.3 |
| Start-up memory, mV (<= 2) | startup | extracted | 0.00 | 0.02 | 0.01 | 0.01 | 0.01 |
| Start-up step ratio (>= 0.8) | startup | extracted | 0.994 | 0.990 | 0.996 | 0.991 | 0.997 |
| Bit errors at 30 uA pp after each start from a PMOS mirror on vdd (0, own row) | reference_start | extracted | 0 | 0 | 0 | 0 | 0 |
| Bias lines after each start, largest distance from their operating point, mV (<= 25, own row) | reference_start | extracted | 3.8 | 0.9 | 1.8 | 6.3 | 10.4 |
| Current that the mirror delivers into ibias, uA (>= 19.4, own row) | reference_start | extracted | 20.19 | 19.94 | 20.12 | 20.31 | 20.48 |
| ibias pin voltage, V (printed) | reference_start | extracted | 0.605 | 0.660 | 0.568 | 0.631 | 0.539 |
| Threshold at thr_code +30, uA (15 +/- 0.5, own row) | threshold | extracted | 14.98 | 14.55 | 15.04 | 15.06 | 15.17 |
| Model bandwidth against the chain, % (<= 10) | model | model and extracted | 2.1 | 3.7 | 0.1 | 1.2 | 1.1 |
| Model -3 dB bandwidth / chain, MHz | model | model / extracted | 470 / 480 | 445 / 429 | 415 / 415 | 562 / 569 | 508 / 514 |
| Sensitivity at BER 1e-12, uA pp (<= 12 at tt, stretch; 15 elsewhere, goal) | model | model | 14.0 (missed) | 13.0 | 15.8 (missed) | 14.2 | 16.1 (missed) |
| Noise at the decision, uA rms (printed) | model | model | 0.791 | 0.711 | 0.889 | 0.779 | 0.906 |
| Drift from a 27 C trim, uA (printed, 10 samples) | model | extracted | 0.82 | 0.93 | 0.93 | 1.05 | 1.05 |
| Trim yield at 255 votes, % (printed) | model | model | 99.997 | 99.998 | 99.999 | 99.962 | 99.987 |
| Offset sigma from the blocks, uA (printed) | model | model (30 samples a block) | 4.22 | 3.98 | 3.56 | 5.06 | 4.67 |

| Mismatch row (limit) | Bench | Source | Samples | Result |
|---|---|---|---|---|
| Offset before trim, uA (printed) | trim_dc | extracted | 30 at ss_cold | -7.46 to +6.50, sigma 3.7 |
| Residual after trim, uA (<= 0.5) | trim_dc | extracted | 30 at ss_cold | 0.224 at worst |
| Drift from -40 to 125 C after a 27 C trim, uA (<= 3) | trim_drift | extracted | 15 at ss_cold, 15 at ff_hot | 1.06 at worst |

| Block row (limit, project's own) | Configuration | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| la_input gain (>= 2.2) / bandwidth from 1.2 kohm, GHz (>= 0.5) | signoff/la_input.toml | 2.76 / 0.633 | 2.57 / 0.589 | 2.55 / 0.578 | 3.11 / 0.670 | 2.80 / 0.679 |
| la_stage gain (>= 2.2) / bandwidth, GHz (>= 2.0) | signoff/la_stage.toml | 2.64 / 2.52 | 2.49 / 2.26 | 2.40 / 2.13 | 2.93 / 3.02 | 2.61 / 2.88 |
| cml_buf gain into cml2cmos (>= 0.75) / output below vdd, V (>= 0.2) | signoff/cml_buf.toml | 0.863 / 0.302 | 0.818 / 0.218 | 0.774 / 0.318 | 0.959 / 0.319 | 0.843 / 0.415 |
| cml2cmos duty cycle at 50 mV pp, % (45 to 55) | signoff/cml2cmos.toml | 51.6 | 50.9 | 49.5 | 52.3 | 53.4 |
| bias tail current after a 1 us ramp / a 10 us ramp / a zero-current start, against full supply (>= 0.95) | signoff/bias.toml | 1.00 / 1.00 / 1.00 | 1.00 / 1.00 / 1.00 | 1.00 / 1.00 / 1.00 | 1.00 / 1.00 / 1.00 | 1.00 / 1.00 / 1.00 |
| Core's loop phase margin, deg (>= 45) | signoff/sylrx_core.toml | 69.2 | 58.1 | 73.6 | 52.4 | 82.9 |

| Logic row | Limit | Result |
|---|---|---|
| Failed tests of the cocotb bench | 0 | 0 of 9 (92,236 checks, 1,748 searches) |
| Outputs unknown after reset | 0 | 0 over 1,817 clock edges |
| Routing and antenna violations after the stock flow | 0 | 0 |
| Worst setup slack, slow and fast with 5 % derate, ns | >= 0 | 2.495 (slow), 4.806 (fast) |
| Worst hold slack, slow and fast with 5 % derate, ns | >= 0 | 0.211 (slow), 0.157 (fast) |

### The drawn channel

rx_channel measures 218.3 by 347.9 um (75,942 um2) and carries 4,106 fF of wiring capacitance, about 160 fF of it between the blocks. Each drawn block's configuration, and the channel's, finds no DRC error in Magic or in the kit's KLayout deck and an LVS match. The channel's two vdd and two vss pieces are joined at the pads; the vss pieces also meet through the substrate.

| Cell | Size, um | Area, um2 | Wiring, fF |
|---|---|---|---|
| rx_core | 127.0 by 151.9 | 19,287 | 2,244 |
| bias | 118.8 by 129.1 | 15,331 | 1,349 |
| la_input | 24.0 by 33.5 | 802 | 62 |
| la_stage | 24.0 by 29.1 | 697 | 52 |
| cml_buf | 27.0 by 33.3 | 899 | 89 |
| cml2cmos | 29.9 by 38.0 | 1,134 | 97 |

The local loop's margin on the drawn core is the loop row, both modes measured and the worse printed. The gate line that now joins each M1 gate to node b inside the core costs about 2.4 deg (`doc/notes/gate_line.md`), and the drawn core as a whole keeps about 15 deg less than its schematic at ss_cold and ff_cold.

### The model against the transistors

| Figure | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| -3 dB bandwidth, MHz | model | 470 | 445 | 415 | 562 | 508 |
| -3 dB bandwidth, MHz | extracted, in the model bench | 480 | 429 | 415 | 569 | 514 |
| Transimpedance, dBohm | model | 85.9 | 84.9 | 84.1 | 88.1 | 84.3 |
| Noise to 350 MHz, uA rms | model | 0.306 | 0.285 | 0.354 | 0.291 | 0.351 |
| Noise at the decision, uA rms | model | 0.791 | 0.711 | 0.889 | 0.779 | 0.906 |
| Eye height left by the poles | model | 0.992 | 0.991 | 0.980 | 0.998 | 0.994 |
| Worst residual after a noiseless search, uA | model | 0.260 | 0.252 | 0.257 | 0.264 | 0.267 |
| Drift from a 27 C trim, uA | extracted, 10 samples in the model bench | 0.82 | 0.93 | 0.93 | 1.05 | 1.05 |
| Offset sigma from the blocks, uA | model, 30 samples a block | 4.22 | 3.98 | 3.56 | 5.06 | 4.67 |

The model's decision noise integrates the TIA's fitted density through its own poles, so it leaves out the later stages' share, which the decision_noise deck includes (0.791 against 0.824 uA at tt). The offset spread from the blocks at ss_cold is 3.98 uA sigma, against 3.7 uA over trim_dc's 30 samples of the whole macro. Both are 30-sample estimates, each with about 13 % of its own uncertainty.

## The model

`python/sylrx/model.py` multiplies the blocks' responses. The TIA with its photodiode is a gain over an input pole and the local loop's complex pair, fitted to the simulated response below 3 GHz. Each LA stage and the CML buffer is a gain over the fewest poles that fit it within 3 % (two for la_input, whose filter adds one), and every block carries the rest of the chain as its load. The input-referred noise density of the TIA with its photodiode is white + flicker / f + rising f^2, fitted to its .noise run. The DAC is each bit's threshold current, read by nulling the TIA output against the photocurrent, for both signs, and the half unit. The offset spread is drawn from 30 mismatch samples of each block at the corner, each stage's offset referred to the photocurrent through the gains ahead of it.

From these the model predicts the -3 dB bandwidth, the noise to 350 MHz and over the whole band, the sensitivity at BER 1e-12, and the trim yield. The sensitivity is 2 (Q sigma + e) / h with Q = 7.4, sigma the noise over the whole band, h the eye height that the poles leave, and e the worst residual after a noiseless search plus the drift from a 27 C trim, which the model bench measures on ten seeded mismatch samples of the macro at the corner's process and supply. The trim yield is the share of a Gaussian offset spread whose search under the decision noise, with trim_ctrl's production count of 255 votes a bit, ends within 0.5 uA with thr_code +30 in range. `python3 -m sylrx.model votes RESULTS/spec/model` gives the smallest count of the form 2^k - 1 that reaches 99.99 % at every corner, or comes within 0.01 % of a noiseless search where the DAC's range caps the yield lower.

## Curves

![Transimpedance](datasheet/transimpedance.png)

![Input noise density](datasheet/noise_density.png)

The dotted curve is the previous input stage at tt (`doc/datasheet/noise_previous_tt.csv`, written by the model bench on that design). The rising term at 1 GHz fell by about half, while the flicker corner moved up with M3's shorter channel.

![Eye at the CML buffer output](datasheet/eye.png)

![Offset before and after trim](datasheet/offset_trim.png)

![DAC transfer](datasheet/dac_transfer.png)

![rx_channel layout](datasheet/layout.png)

## Misses

- Noise at the decision: 0.824 uA at tt against the 0.60 uA of its row, after four recorded attempts (`doc/notes/decision_noise.md`). It was 0.835 uA with only the core drawn and 2.60 uA before the input stage was resized.
- Sensitivity (stretch): 14.0 uA pp at tt against 12 uA pp, and 15.8 and 16.1 uA pp at ss_hot and ff_hot against their goal of 15 uA pp. The transistor runs decode 12 and 30 uA pp with no error because ngspice transients are noiseless.
- Bandwidth (stretch): 428 MHz at ss_cold and 414 MHz at ss_hot against 450 MHz, given up for the noise at the decision. The channel extracted flat reads 400 MHz at ss_hot, 14.4 % above the 350 MHz row, against the plan's 15 %.
- Offset spread: 3.7 uA sigma over trim_dc's samples and up to 5.1 uA from the model's block samples (ff_cold), above the plan's 3 uA budget. No row limits it, the residual and drift rows are met in every sample, and the model's trim yield is 99.962 % at ff_cold, where the spread reaches past the DAC's trim range, and 99.987 % or more elsewhere.
- signoff's netlist column reads "configured" for every row of the macro, as it does for any configuration of kind models; its status column reads "met", not "met on the schematic".
- Not run: antenna and density checks of the drawn cells (signoff runs neither), the foundry's MIM placement rule (the older KLayout deck's capm.10, not in the deck that signoff runs; the replica's MIM over the DAC still straddles its edges), a noisy transient, the flow's `make lvs` (it fails as installed), mismatch of the drawn blocks beyond trim_dc, trim_drift and the model's samples, and the crossed corners on the schematics of this design (`make crossed` on the drawn blocks meets every row at every crossing).
