# sylrx

sylrx is a DC-coupled 500 Mb/s optical receiver hard macro for SKY130 1.8 V devices. It takes the photocurrent of a large-area photodiode on plastic fibre, decides each bit against a threshold set by a signed trim DAC, and delivers CMOS data. The input stage is a pseudo-differential common-gate TIA whose local loop (a common-gate then a common-source stage) carries a cross-coupled active-feedback pair with its own tail. A three-stage limiting amplifier, a CML buffer and a CML-to-CMOS converter follow. Nothing in the signal path is AC-coupled, so data of any run length passes. The threshold and the offset correction are one static current, found once in production by a successive-approximation search in the trim logic and then fused.

```
 vdd -|>|- ina --+  rx_core
  photodiode     +- tia_half (active) ---- outa --+
                 |   tia_xpair (M_F pair, own tail)|
 2.15 pF MIM - inr - tia_half (replica) -- outr --+- la_stage x3 - cml_buf - cml2cmos -+- dout
                 +- dac (sign, 6 bit, half unit) <-- code -- trim_ctrl <-- sync(dout) -+
 ibias -- bias: mirrors to the TIA sinks, the M_F tail, the DAC and vg3;
          constant-gm cell on res_high_po for the LA and CML tails
```

## Results

All figures come from the schematic (xschem netlists with junction areas and estimated wire loads). Nothing is drawn or extracted yet, so the rows that the specification gives after extraction are not signed off.

The figures below are from the CI run of `signoff run signoff/sylrx.toml` on this commit (SIGNOFF OPEN: every unmet item is on the pending list). The source of every figure is the schematic.

| Row (limit) | Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Transimpedance, dBohm (>= 74) | ac | 83.3 | 83.1 | 83.0 | 83.4 | 80.6 |
| -3 dB bandwidth, MHz (>= 350; 450 stretch) | ac | 778 | 746 | 704 | 960 | 657 |
| Peaking, dB (<= 1.5) | ac | 0.05 | 0.02 | 0.04 | 0.08 | 0.00 |
| Input noise to 350 MHz, uA rms (<= 0.8, .noise estimate) | noise | | | 0.573 | | |
| Bit errors, PRBS7 after the clocked search (0) | receive | 0 | 0 | 0 | 0 | 0 |
| Search completes, code check within 0.5 uA (1) | receive | 1 | 1 | 1 | 1 | 1 |
| Eye opening, UI (>= 0.7) | receive | 0.946 | 0.902 | 0.958 | 0.954 | 0.972 |
| Supply power, mW (<= 16) | receive | 8.45 | | | | |
| Local loop phase margin, deg (>= 45) | loop | 63.9 | 50.2 | 61.8 | 52.8 | 78.5 |
| Local loop gain, dB (printed) | loop | 9.9 | 10.1 | 8.5 | 11.0 | 7.9 |
| Start-up memory, mV (<= 2) | startup | 0.001 | 0.010 | 0.040 | 0.030 | 0.016 |
| Start-up step ratio (>= 0.8) | startup | 0.959 | 1.000 | 0.995 | 0.992 | 0.979 |

| Mismatch row (limit) | Bench | Samples | Result |
|---|---|---|---|
| Offset before trim, uA (printed) | trim_dc | 30 at ss_cold | -5.47 to +6.96, sigma 3.1 |
| Residual after trim, uA (<= 0.5) | trim_dc | 30 at ss_cold | 0.20 at worst |
| Drift from -40 to 125 C after a 27 C trim, uA (<= 3) | trim_drift | 15 at ss_cold, 15 at ff_hot | 0.95 and 1.88 at worst |

The receive bench ran the clocked search with the logic in the loop at every corner. With -3.3 uA injected it returned -7 at tt and ss_hot, -8 at ss_cold and -6 at ff_cold and ff_hot, where the nominal circuit's own offset adds to the injected one. The receive bench runs the search with three votes a bit, and production uses 255.

Misses and parts not built yet are listed in `signoff/pending`, which CI prints. The mismatch rows use 30 fixed-seed samples at ss_cold (trim_dc) and 15 at ss_cold and ff_hot (trim_drift).

## Set-up and use

The machine needs ngspice with XSPICE and d_cosim, Icarus Verilog, xschem, the SKY130 PDK under `PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

```
make signoff     # installs the Python packages, builds everything, runs the sign-off
make test        # installs the Python packages, builds everything, runs the tests
```

`make blocks` runs the block benches under `benches/blocks/` at every corner. CI (`.ci/run`) installs what it uses, calls `make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `tia_half`, `tia_xpair`, `dac`, `la_stage`, `cml_buf`, `cml2cmos`, `bias` |
| `spice/` | hand-written levels above them: `rx_core`, `la`, `sylrx` |
| `rtl/trim_ctrl.sv` | trim logic: synchroniser, search, threshold adder, DAC drive |
| `benches/` | ngspice decks and command benches of the rows, and the receive bench's logic wrapper |
| `python/sylrx/` | search definition, measurement code, stimulus writer, in-process ngspice |
| `tests/` | pytest tests, co-simulation cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

## Pins

| Pin | Direction | Function |
|---|---|---|
| ina | analog in | photodiode anode; photocurrent flows into ina |
| ibias | analog in | 20 uA reference current into the macro |
| dout | out | CMOS data, high for light |
| clk | in | trim clock, 50 MHz in the benches |
| rst_n | in | asynchronous reset, active low; clears the trim code only |
| trim_start | in | starts the search, with the input dark |
| thr_code[6:0] | in | signed threshold code (+30 for 15 uA in production, the fused code in use) |
| code_out[6:0] | out | sat(c + thr_code), for the fuses |
| trim_done | out | search finished and the fused code applied |
| vdd, vss | supply | 1.62 to 1.98 V |
