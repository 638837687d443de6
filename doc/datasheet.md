# sylrx datasheet

sylrx is a DC-coupled 500 Mb/s optical receiver hard macro on SKY130 1.8 V devices, for a large-area photodiode on plastic fibre. A pseudo-differential common-gate TIA with a replica half and a cross-coupled active-feedback pair in its local loop converts the photocurrent. A three-stage limiting amplifier, a CML buffer and a CML-to-CMOS converter follow, with nothing AC-coupled. A signed 6-bit trim DAC with a 0.5 uA LSB sets the decision threshold, and the trim logic finds the dark offset once in production by a successive-approximation search, adds the threshold code and returns the sum for the fuses.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ina | analog in | photodiode anode; photocurrent flows into ina |
| ibias | analog in | 20 uA reference current into the macro |
| dout | out | CMOS data, high for light |
| clk | in | trim clock, 50 MHz |
| rst_n | in | asynchronous reset, active low; clears the trim code only |
| trim_start | in | starts the search, with the input dark |
| thr_code[6:0] | in | signed threshold code (+30 for 15 uA in production, the fused code in use) |
| code_out[6:0] | out | sat(c + thr_code), for the fuses |
| trim_done | out | search finished and the fused code applied |
| vdd, vss | supply | 1.62 to 1.98 V |

## Conditions

Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 125 C, high R and C), ff_cold and ff_hot (1.98 V, -40 and 125 C, low R and C). The bench supplies the photodiode (2 pF, 20 ohm, 0.15 pF pad), 20 uA into ibias through a 1 Mohm shunt, and PRBS7 at 500 Mb/s with 30 uA pp.

## Results

Every figure below comes from one run of `signoff run signoff/sylrx.toml`, the run that CI repeats on each landing. It ended SIGNOFF OPEN, with only the decision-noise row at tt failing, and that row is in the pending list. "extracted" means the whole macro as transistors with rx_core from its extracted layout, "model" the Python model fitted to block runs of the same corner.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBohm | >= 74 | extracted | 87.1 | 86.6 | 85.9 | 88.6 | 85.2 |
| -3 dB bandwidth, MHz | >= 350 (450 stretch) | extracted | 483 | 427 | 412 | 577 | 518 |
| Peaking, dB | <= 1.5 | extracted | 0.00 | 0.18 | 0.00 | 0.00 | 0.00 |
| Input noise to 350 MHz, uA rms | <= 0.8 | extracted, .noise estimate | | | 0.329 | | |
| Noise at the decision, 1 kHz to 10 GHz, uA rms | <= 0.60 at tt (own row) | extracted, .noise estimate | 0.835 | 0.702 | 0.900 | 0.825 | 0.981 |
| Bit errors, PRBS7 at 30 uA pp | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| Clocked search completes | 1 | extracted | 1 | 1 | 1 | 1 | 1 |
| Eye opening, UI | >= 0.7 | extracted | 0.968 | 0.920 | 0.973 | 0.966 | 0.983 |
| Bit errors, PRBS7 at 12 uA pp, thr_code +12 | 0 (own row) | extracted | 0 | 0 | 0 | 0 | 0 |
| Eye opening at 12 uA pp, UI | >= 0.7 (own row) | extracted | 0.972 | 0.943 | 0.991 | 0.969 | 0.977 |
| Supply power, mW | <= 16 | extracted | 8.61 | | | | |
| Local loop phase margin, deg | >= 45 | extracted | 71.0 | 60.2 | 75.0 | 54.7 | 84.3 |
| Local loop gain, dB | printed | extracted | 14.1 | 15.5 | 12.6 | 15.9 | 11.3 |
| Start-up memory, mV | <= 2 | extracted | 0.00 | 0.02 | 0.02 | 0.01 | 0.01 |
| Start-up step ratio | >= 0.8 | extracted | 0.995 | 0.996 | 0.997 | 0.933 | 0.996 |
| Threshold at thr_code +30, uA | 15 +/- 0.5 (own row) | extracted | 15.00 | 14.73 | 15.13 | 14.98 | 15.04 |
| Model bandwidth error, % | <= 10 | model and extracted | 2.4 | 2.9 | 0.8 | 1.0 | 1.0 |
| Sensitivity at BER 1e-12, uA pp | <= 12 at tt (stretch), 15 elsewhere (goal) | model | 14.3 | 12.6 | 15.4 | 13.9 | 15.8 |
| Trim yield at 255 votes, % | printed, at tt | model | 99.9995 | 99.9997 | 99.9988 | 99.9941 | 99.9964 |

| Mismatch row | Limit | Source | Samples | Result |
|---|---|---|---|---|
| Offset before trim, uA | printed | extracted | 30 at ss_cold | -10.61 to +6.20, sigma 4.17 |
| Residual after trim, uA | <= 0.5 | extracted | 30 at ss_cold | 0.257 at worst |
| Drift from -40 to 125 C after a 27 C trim, uA | <= 3 | extracted | 15 at ss_cold and 15 at ff_hot | 1.13 at worst |

| Logic row | Limit | Result |
|---|---|---|
| Failed tests of the cocotb bench | 0 | 0 of 9 (92,236 checks, 1,748 searches) |
| Outputs unknown after reset | 0 | 0 over 1,817 clock edges |
| Routing and antenna violations after the stock flow | 0 | 0 |
| Worst setup slack, slow and fast with 5 % derate, ns | >= 0 | 2.495 (slow), 4.806 (fast) |
| Worst hold slack, slow and fast with 5 % derate, ns | >= 0 | 0.211 (slow), 0.157 (fast) |

### The drawn core

rx_core measures 126.9 by 151.9 um (19,275 um2). `signoff run signoff/sylrx_core.toml` finds no DRC error in Magic or in the kit's KLayout deck and an LVS match. The local loop's gain and phase margin on the extracted core are the loop rows above, both modes measured and the worse margin printed. The drawn core keeps about 13 deg less loop margin than the schematic (60.2 against 72.7 deg at ss_cold, 54.7 against 68.6 deg at ff_cold), most of it from the capacitance that M3, M5 and the pair bring to nodes a and b.

### The model against the transistors

| Figure | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| -3 dB bandwidth, MHz | model | 472 | 441 | 409 | 573 | 513 |
| -3 dB bandwidth, MHz | extracted, in the model bench | 484 | 428 | 413 | 578 | 519 |
| Transimpedance, dBohm | model | 87.1 | 86.7 | 85.9 | 88.6 | 85.2 |
| Noise to 350 MHz, uA rms | model | 0.306 | 0.285 | 0.353 | 0.292 | 0.352 |
| Noise at the decision, uA rms | model | 0.798 | 0.707 | 0.882 | 0.801 | 0.921 |
| Eye height left by the poles | model | 0.992 | 0.991 | 0.979 | 0.999 | 0.995 |
| Worst residual after a noiseless search, uA | model | 0.260 | 0.255 | 0.258 | 0.262 | 0.263 |
| Drift from a 27 C trim, uA | extracted, 10 samples in the model bench | 0.90 | 0.78 | 0.78 | 0.77 | 0.77 |
| Offset sigma from the blocks, uA | model, 30 samples a block | 3.70 | 3.61 | 3.20 | 4.38 | 3.97 |

The model's decision noise integrates the TIA's fitted density through its own poles, so it leaves out the later stages' share, which the decision_noise deck includes (0.798 against 0.835 uA at tt). The offset spread from the blocks at ss_cold is 3.61 uA sigma, against 4.17 uA over trim_dc's 30 samples of the whole macro. Both are 30-sample estimates, each with about 13 % of its own uncertainty. The DAC full scale and bit errors are printed by the model bench and unchanged by the input stage.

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

![rx_core layout](datasheet/layout.png)

## Misses

- Noise at the decision: 0.835 uA at tt against the 0.60 uA of its row, after four recorded attempts (`doc/notes/decision_noise.md`). Before the input stage was resized it was 2.60 uA.
- Sensitivity (stretch): 14.3 uA pp at tt against 12 uA pp, and 15.4 and 15.8 uA pp at ss_hot and ff_hot against their goal of 15 uA pp (36.9 uA pp at tt before). The transistor runs decode 12 and 30 uA pp with no error because ngspice transients are noiseless.
- Bandwidth (stretch): 427 MHz at ss_cold and 412 MHz at ss_hot against 450 MHz, given up for the noise at the decision.
- Offset spread: 4.17 uA sigma over trim_dc's samples, above the plan's 3 uA budget. No row limits it, the residual and drift rows are met in every sample, and the model's trim yield stays at 99.994 % or more.
- The core's own loop row is met on the extracted core at every corner but counted by signoff as met on the schematic, because its bias and load have no layout. It stands in `signoff/pending` as a tool item.
- Not run: antenna and density checks of the core (signoff runs neither), the foundry's MIM placement rule over the DAC (the older KLayout deck's capm.10, not in the deck that signoff runs), a noisy transient, the flow's `make lvs` (it fails as installed), mismatch of the extracted core beyond trim_dc, trim_drift and the model's drift samples, and the crossed corners on the schematic of the resized input stage (`make crossed` on the extracted core meets every row at every crossing).
