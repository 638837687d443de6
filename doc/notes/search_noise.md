# Trim search under input noise

## One read a trial loses the MSB

The input-referred noise budget is 0.65 uA rms, more than the 0.5 uA LSB of the trim DAC. With a dark offset of +0.4 uA the right code is +1. The first trial (c = 0 with the half unit on) sets the threshold at -0.25 uA, so its margin is 0.65 uA, or one sigma. A single read of dout is then low in about 16% of searches. The MSB is dropped, the search ends at -1 or below, and the residual is at least 0.9 uA.

ngspice transients are noiseless, so no transistor bench shows this. We ran the search model in Python with a comparator that adds 0.65 uA rms of Gaussian noise to every read, at an offset of +0.4 uA, over 2000 seeded searches. The residual was above 0.5 uA in 821 of them.

## Majority vote

trim_ctrl now decides each trial bit by majority over VOTES reads of the synchronised dout. The bit is kept when more than half of the reads are high. VOTES must be odd and at least 1, and any other value stops elaboration in Icarus and in Yosys. The first read is at the same clock as the old single read, and each further read follows one clock later, so a step holds its trial for 3 + VOTES clocks.

| VOTES | Clocks a step | Clocks a search | Search at 50 MHz |
|------:|--------------:|----------------:|-----------------:|
| 1     | 4             | 28              | 560 ns           |
| 3     | 6             | 42              | 840 ns           |
| 255   | 258           | 1806            | 36.1 us          |

Production uses the default of 255. The receive bench needs a short count (3), set by a parameter override in its own wrapper, to keep the transistor run short. Because that run is noiseless, it checks the sequence and not the noise margin.

`search()` and `trials()` in `python/sylrx/search.py` take the same count as `votes`, read the comparator that many times a trial in the RTL's order, and keep the old single read at the default of 1.

## Results

| Check | Result |
|-------|--------|
| Python, 2000 noisy searches, one read | 821 residuals above 0.5 uA |
| Python, 2000 noisy searches, 255 votes | 0 residuals above 0.5 uA |
| Co-simulation, VOTES of 3, 5 and 255 | step of 3 + VOTES clocks, and the model's code with a minority of reads inverted |
| Co-simulation, half or more of the reads inverted (2 of 3, 3 of 5, 128 of 255) | every decision inverted, as in the model |
| Yosys equivalence, VOTES = 1 against the single-read RTL | proven by induction |
| Yosys synthesis, VOTES = 255 | 240 cells, 43 flops, no latch |

Note that the vote only averages noise that is independent from one read to the next, 20 ns apart. Noise that stays correlated over the 5.1 us of a step, such as flicker noise, acts as offset and is not reduced. The Python check draws independent reads, so it does not cover that part.

## Production count raised to 2047

The model later showed that the noise at the decision is the whole chain's, 2.4 uA rms at tt rather than the 0.65 uA budget (see the decision noise note). With 255 votes the model's trim yield is 97.0 % at tt, and with 2047 it is 99.999 %. VOTES now defaults to 2047, so a step holds 2050 clocks and a search 14350 (287 us at 50 MHz). The co-simulation test of the default build runs with 2047 votes and 1023 or 1024 of them inverted.
