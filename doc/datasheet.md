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

Every figure below comes from one run of `signoff run signoff/sylrx.toml` (SIGNOFF PASS), the run that CI repeats on each landing. "extracted" means the whole macro as transistors with rx_core from its extracted layout, "model" the Python model fitted to block runs of the same corner.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBohm | >= 74 | extracted | 84.7 | 84.6 | 84.1 | 85.5 | 82.8 |
| -3 dB bandwidth, MHz | >= 350 (450 stretch) | extracted | 593 | 549 | 542 | 724 | 602 |
| Peaking, dB | <= 1.5 | extracted | 0.00 | 0.17 | 0.00 | 0.00 | 0.00 |
| Input noise to 350 MHz, uA rms | <= 0.8 | extracted, .noise estimate | | | 0.583 | | |
| Bit errors, PRBS7 at 30 uA pp | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| Clocked search completes | 1 | extracted | 1 | 1 | 1 | 1 | 1 |
| Eye opening, UI | >= 0.7 | extracted | 0.967 | 0.923 | 0.973 | 0.965 | 0.982 |
| Supply power, mW | <= 16 | extracted | 8.64 | | | | |
| Local loop phase margin, deg | >= 45 | extracted | 73.6 | 62.1 | 71.6 | 69.3 | 89.1 |
| Local loop gain, dB | printed | extracted | 9.0 | 9.3 | 7.9 | 10.3 | 7.9 |
| Start-up memory, mV | <= 2 | extracted | 0.01 | 0.04 | 0.02 | 0.01 | 0.01 |
| Start-up step ratio | >= 0.8 | extracted | 1.000 | 0.995 | 0.999 | 0.951 | 0.956 |
| Threshold at thr_code +30, uA | 15 +/- 0.5 (own row) | extracted | 14.98 | 14.73 | 15.14 | 14.91 | 14.94 |
| Model bandwidth error, % | <= 10 | model and extracted | 1.6 | 5.9 | 1.9 | 2.5 | 0.6 |
| Sensitivity at BER 1e-12, uA pp | <= 12, stretch, at tt | model | 36.9 | 33.5 | 40.4 | 38.1 | 42.5 |
| Trim yield, % | printed, at tt | model | 99.999 | 100.0 | 99.998 | 99.999 | 99.996 |

| Mismatch row | Limit | Source | Samples | Result |
|---|---|---|---|---|
| Offset before trim, uA | printed | extracted | 30 at ss_cold | -6.36 to +7.10, sigma 3.44 |
| Residual after trim, uA | <= 0.5 | extracted | 30 at ss_cold | 0.251 at worst |
| Drift from -40 to 125 C after a 27 C trim, uA | <= 3 | extracted | 15 at ss_cold and 15 at ff_hot | 1.04 at worst |

| Logic row | Limit | Result |
|---|---|---|
| Failed tests of the cocotb bench | 0 | 0 of 9 (205,132 checks, 1,748 searches) |
| Outputs unknown after reset | 0 | 0 over 14,361 clock edges |
| Routing and antenna violations after the stock flow | 0 | 0 |
| Worst setup slack, slow and fast with 5 % derate, ns | >= 0 | 3.075 (slow), 4.807 (fast) |
| Worst hold slack, slow and fast with 5 % derate, ns | >= 0 | 0.446 (slow), 0.160 (fast) |

### The drawn core

rx_core measures 126.9 by 184.6 um (23,432 um2). `signoff run signoff/sylrx_core.toml` finds no DRC error in Magic or in the kit's KLayout deck and an LVS match. The local loop's gain and phase margin on the extracted core are the loop rows above, both modes measured and the worse margin printed.

### The model against the transistors

| Figure | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| -3 dB bandwidth, MHz | model | 604 | 583 | 554 | 707 | 607 |
| -3 dB bandwidth, MHz | extracted, in the model bench | 595 | 550 | 544 | 725 | 603 |
| Transimpedance, dBohm | model | 84.7 | 84.6 | 84.1 | 85.5 | 82.8 |
| Input pole with the photodiode, MHz | model | 589 | 568 | 516 | 704 | 593 |
| Noise to 350 MHz, uA rms | model | 0.489 | 0.446 | 0.621 | 0.421 | 0.566 |
| Noise over the whole band, uA rms | model | 2.40 | 2.11 | 2.62 | 2.47 | 2.69 |
| Eye height left by the poles | model | 0.998 | 0.997 | 0.994 | 1.000 | 0.998 |
| Offset sigma from the blocks, uA | model, 30 samples a block | 3.22 | 3.09 | 2.89 | 3.61 | 3.49 |
| DAC full scale, +63 / -63, uA | model | 31.66 / -31.66 | 30.90 / -30.90 | 31.69 / -31.69 | 31.77 / -31.77 | 32.24 / -32.23 |
| DAC step error, uA | model | 0.003 | 0.013 | 0.004 | 0.005 | 0.013 |
| DAC worst bit error, uA | model | 0.080 | 0.309 | 0.097 | 0.134 | 0.373 |
| Worst residual after a noiseless search, uA | model | 0.260 | 0.255 | 0.259 | 0.262 | 0.263 |

The model's noise to 350 MHz at ss_hot is 0.621 uA against the noise deck's 0.583 uA, because it integrates the TIA's density through its own response and leaves out the later stages' small share. The offset spread from the blocks at ss_cold is 3.09 uA sigma, against 3.44 uA over trim_dc's 30 samples of the whole macro. The bit errors are the corner's systematic ones, read through the TIA, and unit mismatch enters only through trim_dc's samples.

## How the figures were made

- Every transistor figure comes from `signoff run signoff/sylrx.toml`, with rx_core (both TIA halves, the cross-coupled pair, the DAC and the replica's MIM) simulated from its extracted layout (Magic, capacitance only) and the other blocks from their schematics with estimated wire loads. signoff's values file marks these rows "schematic" because the netlist is not all extracted. The source column below says "extracted" for them.
- ac and noise are plain .ac and .noise decks of the whole macro at its decision point (thr_code +30 against 15 uA of light). The noise figure is a .noise estimate, integrated from 1 kHz to 350 MHz over the 1 MHz transimpedance.
- receive runs the whole macro in a transient with trim_ctrl in the loop through d_cosim (three votes a bit to keep the run short), performs the dark search against -3.3 uA of injected offset, decodes two PRBS7 periods, then resets with thr_code set to the returned code_out and decodes a third. The transient is noiseless.
- trim_dc and trim_drift run the search of trim_ctrl step for step as operating points in the shared ngspice library, over 30 and 15 mismatch samples. threshold finds the input current at which dout turns at a given code, by bisection to 2 nA.
- loop measures the TIA's local loop in both modes by Tian's double injection, with each M1 gate joined to its b through a 0 V source. startup ramps the supply with kicks and then steps the input.
- The model figures come from the model bench, which simulates the blocks at each corner, fits the model and compares its bandwidth with the whole chain simulated in the same command.
- The logic figures come from the cocotb bench of trim_ctrl around the model's comparator, the Icarus reset test, and the stock OpenROAD flow of trim_ctrl on sky130hd at its slow and fast corners with a 5 % derate.
- Every curve below is drawn by `make datasheet` from the results of the same run, and says so in its footer.

## The model

`python/sylrx/model.py` multiplies the blocks' responses. The TIA with its photodiode is a gain over an input pole and the local loop's complex pair, fitted to the simulated response below 3 GHz. Each LA stage and the CML buffer is a gain over one pole, each fitted with its next stage as load. The input-referred noise density of the TIA with its photodiode is white + flicker / f + rising f^2, fitted to its .noise run. The DAC is each bit's threshold current, read by nulling the TIA output against the photocurrent, for both signs, and the half unit. The offset spread is drawn from 30 mismatch samples of each block at the corner, each stage's offset referred to the photocurrent through the gains ahead of it.

From these the model predicts the -3 dB bandwidth, the noise to 350 MHz and over the whole band, the sensitivity at BER 1e-12 (Q = 7.4 against the whole-band noise, with the threshold error and the worst residual counted against the eye that the poles leave), and the trim yield (the share of a Gaussian offset spread whose search under the decision noise, with 2047 votes a bit, ends within 0.5 uA with thr_code +30 in range).

## Curves

![Transimpedance](datasheet/transimpedance.png)

![Input noise density](datasheet/noise_density.png)

![Eye at the CML buffer output](datasheet/eye.png)

![Offset before and after trim](datasheet/offset_trim.png)

![DAC transfer](datasheet/dac_transfer.png)

![rx_core layout](datasheet/layout.png)

## Misses

- Sensitivity (stretch): 36.9 uA pp at tt against 12 uA pp. The comparator sees the noise of the whole band, 2.4 uA rms at tt, because the input-referred density rises with frequency across the photodiode's 2.15 pF and the chain keeps gain to about 2 GHz. A band limit alone reaches about 16 uA pp while the bandwidth row holds, and the rest needs a quieter input stage. At 30 uA pp the model gives a BER near 1e-9. The transistor runs decode 30 uA pp with no error because ngspice transients are noiseless.
- Offset spread: 3.44 uA sigma over trim_dc's samples and 3.09 uA from the blocks at ss_cold, above the plan's 3 uA budget. No row limits it, and the residual and drift rows are met in every sample.
- The core's own loop row is met on the extracted core at every corner but counted by signoff as met on the schematic, because its bias and load have no layout. It stands in `signoff/pending` as a tool item.
- Not run: antenna and density checks of the core (signoff runs neither), a noisy transient, the flow's `make lvs` (it fails as installed), and mismatch of the extracted core beyond trim_dc and trim_drift.
