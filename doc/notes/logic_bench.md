# Logic bench of trim_ctrl

trim_ctrl is checked by two command benches. `logic` runs the RTL in Icarus under cocotb, around the comparator of the Python model, and counts failed tests. `logic_reset` is a plain Icarus testbench that counts unknown output bits after reset. Neither simulates transistors, so both rows sit at tt alone.

## Drive

The clock is 50 MHz. dout comes from `model.comparator(receiver.dac, offset_ua, noise_ua, rng)`, which is evaluated at the signed code on the DAC pins (dac_sign, dac_mag) with dac_half. We apply every new dout 3 ns after the pins move, so it changes between clock edges and the RTL reads it only through its two synchroniser flops. With noise the comparator draws a fresh Gaussian sample on every clock from a seeded numpy generator. trim_start is driven on the falling edge and held for one clock.

The receiver is `model.typical()`, the model at tt that `make typical` copies from a sign-off run's model bench into `python/sylrx/typical.json`. Its decision noise, the whole chain's input-referred noise, is 2.40 uA rms, almost five LSBs.

## Tests

VOTES is set at compile time in Icarus, so the runner makes one build for each count and runs its own tests there.

| Test | VOTES | Searches | Checks |
|---|---:|---:|---|
| noiseless_sweep | 3 | 529 | Dark offsets from -33 to +33 uA in 0.125 uA steps, both clamps reached. Trial codes on the pins, clocks per trial, each decision, final code, trim_done, and code_out and the pins at thr_code 0, +30 and -30 |
| threshold_saturation | 3 | 6 | Codes -63, -60, 0, +60 and +63 (two offsets reach -63), then code_out and the pins for every thr_code from -64 to +63 |
| reset_mid_search | 3 | 2 | Reset three steps into a search, released on a falling edge. code_out is sat(thr_code) in and after reset for thr_code -64, -63, +63 and +30, trim_done is low, no search follows, and a later search is right |
| start_held_through_reset | 3 | 2 | trim_start rises in reset and stays high for two search lengths after release with no search, then a fresh edge starts a correct one |
| production_noiseless | 2047 | 3 | As the sweep, at -32, +0.4 and +32 uA, so both clamps |
| noisy_production | 2047 | 6 | Miss share against the model at the model's noise |
| noisy_single_read | 1 | 400 | Miss share against the model at the model's noise |
| noisy_budget_single_read | 1 | 400 | Miss share against the model at 0.65 uA rms |
| noisy_budget_three_votes | 3 | 400 | Miss share against the model at 0.65 uA rms |

Decisions are read from the pins. Each trial code shows the kept or dropped bit of the trial before it, and the last decision shows only in the final code, so it is checked there. A final code of -63 looks the same whether the last bit was kept or the -64 result was clamped. The clamp is still seen because code_out at thr_code +30 differs by one code between the two.

A miss is a search whose residual, the offset less the DAC threshold of the final code with the half unit off, exceeds 0.5 uA. Offsets for the noisy tests are drawn once from the model's offset sigma (seed 11) and clipped to +-31 uA, and the RTL's noise uses seed 12. `Receiver.noisy_miss_share` gives the model's exact expected share for the same offsets, votes and sigma, from the probability of every path through the seven decisions. The RTL's share must lie within 3 standard deviations of a binomial share about the model's, sqrt(p (1 - p) / n), plus half a search. The 0.65 uA cases keep the old noise budget as a second, smaller sigma.

`failures` counts failed tests. A skipped test counts as failed. A missing or unreadable results file, a test missing from it, or a noisy test with no record stops the runner with a non-zero exit and no figures.

## Results

| Figure | RTL | Model | Tolerance |
|---|---:|---:|---:|
| failures | 0 | | |
| Miss share, VOTES 2047, 2.40 uA (6 searches) | 0 | 0.0000 | 0.083 |
| Miss share, VOTES 1, 2.40 uA (400 searches) | 0.730 (292) | 0.769 | 0.065 |
| Miss share, VOTES 1, 0.65 uA (400 searches) | 0.320 (128) | 0.364 | 0.073 |
| Miss share, VOTES 3, 0.65 uA (400 searches) | 0.223 (89) | 0.220 | 0.063 |

These come from the logic bench in `signoff run signoff/sylrx.toml`. The bench makes 205,132 checks over 1,748 searches and takes 98 s, most of it in the two 2047-vote tests.

## Reset test

`benches/logic/reset_tb.sv` instantiates trim_ctrl with the production VOTES of 2047 and initialises none of its registers. The inputs start known, rst_n is asserted for three clocks and released on a falling edge, and a search is started two clocks later. dout is high while the DAC code is below -11, so the search ends at -12 and code_out at +18. At each rising edge from release to eight clocks after trim_done, the testbench counts the bits of code_out, trim_done, dac_sign, dac_mag and dac_half that are X or Z.

| Figure | Value |
|---|---:|
| unknown_outputs | 0 |
| edges_checked | 14361 |
| search_done | 1 |

A copy of trim_ctrl whose trim_done has no reset reads 3 unknown bits, one for each edge before the start pulse. The runner fails when the line is missing or garbled, when Icarus fails, or when the search does not finish.

## Planted fault

`tests/faults/trim_clamp_dropped.patch` drops the clamp of a -64 result to -63. The threshold adder saturates its sum, so thr_code 0 hides the fault, and only a positive thr_code shows it. With the patch, noiseless_sweep, threshold_saturation and production_noiseless fail (failures = 3). Without it failures is 0.

## Limits

- dout follows the pins 3 ns later, so the bench does not check that a trial is given two clocks to settle before the synchroniser.
- The noise is independent from clock to clock. Flicker noise, which acts as offset over a step, is not modelled.
