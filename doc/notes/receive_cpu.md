# CPU time of the receive bench

The receive transient was paced by its step limit from start to end. With `.tran 10p ... 20p`, ngspice wrote 135,253 points over 2644 ns at tt, one every 20 ps, during the dark search as much as during the data. Its cost therefore followed the simulated time and the step limit, and hardly the activity of the circuit.

We cut both by counts:

- One vote a bit in the receive build of trim_ctrl. The transient is noiseless, so a single read decides each bit, and the search takes 28 clocks (560 ns) instead of 42.
- The residual check ramps from -2 to +2 uA in 200 ns (20 nA/ns) instead of -3 to +3 uA in 500 ns, and the settling gaps are shorter. The run is 1864 ns long instead of 2644 ns, with the same two PRBS7 periods, the reset with the returned code and the third period.
- A step limit of 50 ps, which leaves 40 points a bit.

## Step limit

The new phases were run at tt with four step limits. The crossing times of dout were compared one by one with the 10 ps run. A shift common to every crossing does not change the eye, so the spread of the shifts is the figure that matters.

| Step limit, ps | Points | Spread of crossing shifts against 10 ps, ps | eye_ui | bit_errors | residual_ua |
|---|---|---|---|---|---|
| 10 | 188,481 | 0 | 0.9671 | 0 | 0.2227 |
| 20 | 95,782 | 0.67 | 0.9669 | 0 | 0.2227 |
| 50 | 41,120 | 1.42 | 0.9672 | 0 | 0.2227 |
| 100 | 23,904 | 2.10 | 0.9662 | 0 | 0.2227 |

At 50 ps the eye stays within 0.0003 UI (0.6 ps) of the 10 and 20 ps runs.

## Before and after

`signoff sim signoff/sylrx.toml receive --corner CORNER` on this machine, with one to two other simulations running beside it. The residual moves by less than 0.02 uA because the ramp is faster.

| Corner | Deck | Wall time, s | bit_errors | eye_ui | search_done (residual, uA) | power_mw |
|---|---|---|---|---|---|---|
| tt | 3 votes, 2644 ns, 20 ps | 235 | 0 | 0.9669 | 1 (0.210) | 8.641 |
| tt | 1 vote, 1864 ns, 50 ps | 62 | 0 | 0.9672 | 1 (0.223) | 8.641 |
| ss_hot | 3 votes, 2644 ns, 20 ps | 226 | 0 | 0.9730 | 1 (0.146) | 6.935 |
| ss_hot | 1 vote, 1864 ns, 50 ps | 66 | 0 | 0.9731 | 1 (0.130) | 6.935 |

## Stale stimulus

receive_post.py takes the data windows from `python/sylrx/stimulus.py`, while the deck includes `build/receive_stimulus.inc`. A run whose stimulus was written before the phases changed was measured at the new windows and failed with "3 crossings in the windows, at least 8 are needed". The post now fails at once, with a request to run `make benches`, when the file differs from what the module writes.
