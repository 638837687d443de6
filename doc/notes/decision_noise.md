# Noise at the decision and the trim vote count

The noise row integrates the input-referred noise to 350 MHz, and reads 0.58 uA at ss_hot. The comparator, however, sees the noise of the whole chain. The input-referred density of the TIA with its photodiode rises with the square of frequency above about 30 MHz (the input stage's voltage noise across 2.15 pF), from 18 pA/rtHz at 30 MHz to 107 pA/rtHz at 1 GHz at tt, and the chain still has half its gain at 1 GHz.

We checked this on the transistors with a .noise run of the whole chain at tt, integrated to a rising stop frequency:

| Stop | Output noise | Input-referred |
|---|---|---|
| 350 MHz | 7.7 mV | 0.45 uA |
| 1 GHz | 23.1 mV | 1.35 uA |
| 3 GHz | 42.8 mV | 2.50 uA |
| 10 GHz | 44.5 mV | 2.60 uA |
| 30 GHz | 44.5 mV | 2.60 uA |

The model, which integrates its fitted density through its own poles to 20 GHz, gives 2.40 uA at tt and 2.1 to 2.7 uA over the corners.

## Sensitivity

With Q = 7.4 against 2.4 uA, the model's sensitivity at BER 1e-12 is 37 uA pp at tt (33 to 42 uA pp over the corners), against the stretch target of 12 uA pp. The receiver still decodes 30 uA pp in every transistor run, because ngspice transients are noiseless. At 30 uA pp the model gives Q of about 6, or a BER near 1e-9.

The miss is set by the noise bandwidth, not by the signal bandwidth. We ran the model at tt with the three LA poles moved down together, which is what a band limit in the LA would do:

| LA poles | Bandwidth | Noise at the decision | Eye height | Sensitivity |
|---|---|---|---|---|
| as built (3.2 to 4.8 GHz) | 604 MHz | 2.40 uA | 0.998 | 36.9 uA pp |
| 2.0 GHz | 520 MHz | 1.72 uA | 0.996 | 26.8 uA pp |
| 1.5 GHz | 464 MHz | 1.38 uA | 0.995 | 21.9 uA pp |
| 1.0 GHz | 375 MHz | 0.97 uA | 0.986 | 15.9 uA pp |
| 0.8 GHz | 325 MHz | 0.79 uA | 0.971 | 13.4 uA pp |

A band limit alone cannot reach 12 uA pp while the bandwidth row (350 MHz) holds. The rising term itself must fall, which means more gm in M1 for less voltage noise at the input (the supply power is 8.6 mW against 16 mW), or a smaller input capacitance, which the photodiode fixes. That is a new front end, so we have not made the change. The stretch row stays unmet, and the datasheet lists it.

## Trim vote count

The same noise reaches the trim search, where each read of dout is 20 ns from the next and so is independent. The model's exact search statistics (every path of the seven decisions, each kept with the binomial tail of Phi(margin / sigma)) give these trim yields at tt with a 3.2 uA offset spread:

| Votes a bit | Yield at tt | Yield at ff_hot |
|---|---|---|
| noiseless | 100 % | 100 % |
| 255 | 97.0 % | 95.5 % |
| 511 | 99.4 % | 98.8 % |
| 1023 | 99.95 % | 99.85 % |
| 2047 | 99.999 % | 99.996 % |

trim_ctrl's default VOTES is now 2047. A search takes 7 x 2050 clocks, 287 us at 50 MHz, which costs nothing in a production test. The receive bench keeps its own count of 3 because its transient is noiseless.
