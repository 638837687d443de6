# sylrx

sylrx is a DC-coupled 500 Mb/s optical receiver hard macro for SKY130 1.8 V devices. It takes the photocurrent of a large-area photodiode on plastic fibre, decides each bit against a threshold set by a signed trim DAC, and delivers CMOS data. The input stage is a pseudo-differential common-gate TIA whose local loop (a common-gate then a common-source stage) carries a cross-coupled active-feedback pair with its own tail. A three-stage limiting amplifier, a CML buffer and a CML-to-CMOS converter follow. Nothing in the signal path is AC-coupled, so data of any run length passes. The threshold and the offset correction are one static current, found once in production by a successive-approximation search in the trim logic and then fused.

```
 vdd -|>|- ina --+  rx_core (drawn)
  photodiode     +- tia_half (active) ---- outa --+
                 |   tia_xpair (M_F pair, own tail)|
 2.15 pF MIM - inr - tia_half (replica) -- outr --+- la_input - la_stage x2 - cml_buf - cml2cmos -+- dout
                 +- dac (sign, 6 bit, half unit) <-- code -- trim_ctrl <-- sync(dout) ----------------+
 ibias -- bias: common-gate input, mirrors to the TIA sinks, the M_F tail, the DAC and vg3;
          constant-gm cell on res_high_po for the LA and CML tails
```

The core (both TIA halves, the cross-coupled pair, the trim DAC and the replica's MIM) is drawn in Magic by `layout/rx_core.tcl`. The halves are mirror images about the centre line with the pair on it, and the 63 DAC units and the half unit form one common-centroid array under a ring of dummies, with the MIM above it. The core measures 126.9 by 151.9 um (19,275 um2).

The input stage is sized for the noise at the decision. M3, the common-gate device at the input of the local loop, runs at 0.2 mA in moderate inversion, and la_input carries two MIM pairs that set the TIA output pole and a third pole, so the chain rolls off steeply above its band. The cross-coupled pair's tails are split and joined by a resistor with a MIM across it, so the pair keeps its gm at the loop's crossover but only a third of it at DC, where it would turn offsets into current. `doc/notes/decision_noise.md` gives each device's share of the noise before and after.

![rx_core layout](doc/datasheet/layout.png)

## Results

The figures below come from `signoff run signoff/sylrx.toml` on this design, which ended SIGNOFF OPEN with only the rows of `signoff/pending` failing, and CI prints the same figures. In every transistor row rx_core is simulated from its extracted layout (Magic, capacitance only), and the limiting amplifier, the CML stages and bias from their schematics. The source column says "extracted" for that. signoff's own table marks these rows "schematic", because not every cell of the netlist is extracted. `doc/datasheet.md` has the curves and says how each figure was made.

| Row (limit) | Bench | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBohm (>= 74) | ac | extracted | 87.1 | 86.6 | 85.9 | 88.6 | 85.2 |
| -3 dB bandwidth, MHz (>= 350; 450 stretch) | ac | extracted | 483 | 427 | 412 | 577 | 518 |
| Peaking, dB (<= 1.5) | ac | extracted | 0.00 | 0.18 | 0.00 | 0.00 | 0.00 |
| Input noise to 350 MHz, uA rms (<= 0.8, .noise estimate) | noise | extracted | | | 0.329 | | |
| Noise at the decision to 10 GHz, uA rms (<= 0.60 at tt, own row, .noise estimate) | decision_noise | extracted | 0.835 (missed) | 0.702 | 0.900 | 0.825 | 0.981 |
| Bit errors, PRBS7 after the clocked search (0) | receive | extracted | 0 | 0 | 0 | 0 | 0 |
| Search completes, code check within 0.5 uA (1) | receive | extracted | 1 | 1 | 1 | 1 | 1 |
| Eye opening, UI (>= 0.7) | receive | extracted | 0.968 | 0.920 | 0.973 | 0.966 | 0.983 |
| Bit errors at 12 uA pp, thr_code +12 over the 27 C code (0, own row) | sensitivity_eye | extracted | 0 | 0 | 0 | 0 | 0 |
| Eye opening at 12 uA pp, UI (>= 0.7, own row) | sensitivity_eye | extracted | 0.972 | 0.943 | 0.991 | 0.969 | 0.977 |
| Supply power, mW (<= 16) | receive | extracted | 8.61 | | | | |
| Local loop phase margin, deg (>= 45) | loop | extracted | 71.0 | 60.2 | 75.0 | 54.7 | 84.3 |
| Local loop gain, dB (printed) | loop | extracted | 14.1 | 15.5 | 12.6 | 15.9 | 11.3 |
| Start-up memory, mV (<= 2) | startup | extracted | 0.00 | 0.02 | 0.02 | 0.01 | 0.01 |
| Start-up step ratio (>= 0.8) | startup | extracted | 0.995 | 0.996 | 0.997 | 0.933 | 0.996 |
| Threshold at thr_code +30, uA (15 +/- 0.5, own row) | threshold | extracted | 15.00 | 14.73 | 15.13 | 14.98 | 15.04 |
| Model bandwidth against the chain, % (<= 10) | model | model and extracted | 2.4 | 2.9 | 0.8 | 1.0 | 1.0 |
| Model -3 dB bandwidth / chain, MHz | model | model / extracted | 472 / 484 | 441 / 428 | 409 / 413 | 573 / 578 | 513 / 519 |
| Sensitivity at BER 1e-12, uA pp (<= 12 at tt, stretch; 15 elsewhere, goal) | model | model | 14.3 (missed) | 12.6 | 15.4 (missed) | 13.9 | 15.8 (missed) |
| Noise at the decision, uA rms (printed) | model | model | 0.798 | 0.707 | 0.882 | 0.801 | 0.921 |
| Drift from a 27 C trim, uA (printed, 10 samples) | model | extracted | 0.90 | 0.78 | 0.78 | 0.77 | 0.77 |
| Trim yield at 255 votes, % (printed) | model | model | 99.9995 | 99.9997 | 99.9988 | 99.9941 | 99.9964 |
| Offset sigma from the blocks, uA (printed) | model | model (30 samples a block) | 3.70 | 3.61 | 3.20 | 4.38 | 3.97 |

The sensitivity and trim yield rows of the specification are judged at tt, and the model prints them at every corner. The sensitivity counts as threshold error the worst residual after trim and the drift from a 27 C trim, both from the model bench's own transistor runs at the corner.

| Mismatch row (limit) | Bench | Source | Samples | Result |
|---|---|---|---|---|
| Offset before trim, uA (printed) | trim_dc | extracted | 30 at ss_cold | -10.61 to +6.20, sigma 4.17 |
| Residual after trim, uA (<= 0.5) | trim_dc | extracted | 30 at ss_cold | 0.257 at worst |
| Drift from -40 to 125 C after a 27 C trim, uA (<= 3) | trim_drift | extracted | 15 at ss_cold, 15 at ff_hot | 1.13 at worst |

| Logic row (limit) | Bench | Result |
|---|---|---|
| Failed tests of the cocotb bench around the model (0) | logic | 0 of 9 tests, 92,236 checks over 1,748 searches |
| Outputs unknown after reset (0) | logic_reset | 0 over 1,817 clock edges |
| Routing and antenna violations (0) | flow | 0 |
| Worst setup slack, slow and fast, 5 % derate, ns (>= 0) | flow | 2.495 (slow) |
| Worst hold slack, slow and fast, 5 % derate, ns (>= 0) | flow | 0.157 (fast) |

The core's own configuration, `signoff/sylrx_core.toml`, checks rx_core with zero DRC errors in Magic and in the kit's KLayout deck, an LVS match, and its loop bench driven from bias and loaded by la_input. signoff counts that row as met on the schematic because bias and la_input have no layout, so it is listed as a tool item in `signoff/pending`.

### Misses and open points

- The noise at the decision is 0.84 uA at tt against the 0.60 uA of its row (2.60 uA before the input stage was resized), and the model's sensitivity is 14.3 uA pp at tt against the 12 uA pp stretch (36.9 before), and 15.4 and 15.8 uA pp at ss_hot and ff_hot against their goal of 15. M3's voltage noise across the photodiode's capacitance is still half of the noise. Four recorded attempts are in `doc/notes/decision_noise.md`.
- The 450 MHz bandwidth stretch is given up at ss_cold (427 MHz) and ss_hot (412 MHz), because the band was shaped for the noise. Opening it costs about 1.3 uA pp of sensitivity at tt.
- The offset spread before trim is 4.17 uA sigma over trim_dc's samples, above the plan's 3 uA. The residual and drift rows are met in every sample, and the model's trim yield is 99.994 % or more at every corner with trim_ctrl's 255 votes a bit.

The threshold row is the project's own (15 +/- 0.5 uA at thr_code +30). The receive bench runs the clocked search with the logic in the loop at every corner, with -3.3 uA injected, and with one vote a bit where production uses trim_ctrl's default count, because its transient is noiseless. The 12 uA pp bench holds the code that the search finds at 27 C, plus 12, on the DAC pins. The crossings of the specification's ranges outside the locked corners are run by `make crossed` and `make crossed-schematic`, with results in `doc/crossed_corners.md`. `make crossed` was rerun on the resized input stage with rx_core extracted, and every row is met at every crossing (52.9 deg of loop margin and 389 MHz at worst, both at ff_cold_highrc); `make crossed-schematic` was not rerun.

Misses and parts not built yet are listed in `signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice with XSPICE and d_cosim, Icarus Verilog, xschem, Magic, KLayout, netgen, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool. The Python packages (numpy, scipy, matplotlib, cocotb and pytest) come from PyPI through `make setup`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

```
make signoff     # installs the Python packages, builds everything, runs the sign-off
make test        # installs the Python packages, builds everything, runs the tests
```

`make layout` draws the core into `build/layout/`. `make noise-sources` lists each device's share of the noise at the decision on the extracted core at tt and ss_hot. `make blocks` runs the block benches under `benches/blocks/` at every corner, and `make crossed` and `make crossed-schematic` run the crossed corners. After a sign-off run, `make datasheet` draws the curves under `doc/datasheet/` from its results, and `make typical` copies the model's parameters at tt into `python/sylrx/typical.json`, which the logic bench reads. `python3 flow/run.py` runs the stock OpenROAD flow of trim_ctrl by hand. CI (`.ci/run`) installs what it uses, calls `make test`, runs `signoff run` on every configuration in `signoff/`, and draws the datasheet curves from that run into `build/`.

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `tia_half`, `tia_xpair`, `dac`, `la_input`, `la_stage`, `cml_buf`, `cml2cmos`, `bias` |
| `layout/` | Magic Tcl of the core: `rx_core` (top), `tia_half`, `tia_xpair`, `dac` |
| `spice/` | hand-written levels above them: `rx_core`, `la`, `sylrx` |
| `rtl/trim_ctrl.sv` | trim logic: synchroniser, search, threshold adder, DAC drive |
| `flow/` | stock OpenROAD flow of trim_ctrl: config, constraints and the script |
| `benches/` | ngspice decks and command benches of the rows, the model bench, the cocotb bench and reset test of the logic, and the receive bench's logic wrapper |
| `python/sylrx/` | model, search definition, measurement code, stimulus writer, datasheet curves, in-process ngspice |
| `tests/` | pytest tests, co-simulation cases and planted faults |
| `signoff/` | sign-off configurations (`sylrx` for the macro, `sylrx_core` for the drawn core), the locked limits and the pending list |
| `doc/` | datasheet and its curves, design review table and design notes |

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
