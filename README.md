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

The core (both TIA halves, the cross-coupled pair, the trim DAC and the replica's MIM) is drawn in Magic by `layout/rx_core.tcl`. The halves are mirror images about the centre line with the pair on it, and the 63 DAC units and the half unit form one common-centroid array under a ring of dummies, with the MIM above it. The core measures 126.9 by 144.4 um (18,322 um2).

The input stage is sized for the noise at the decision. M3, the common-gate device at the input of the local loop, runs at 0.2 mA in moderate inversion, and la_input carries two MIM pairs that set the TIA output pole and a third pole, so the chain rolls off steeply above its band. `doc/notes/decision_noise.md` gives each device's share of the noise before and after.

![rx_core layout](doc/datasheet/layout.png)

## Results

The figures below come from `signoff run signoff/sylrx.toml` on this design, which ended SIGNOFF OPEN with only the rows of `signoff/pending` failing, and CI prints the same figures. In every transistor row rx_core is simulated from its extracted layout (Magic, capacitance only), and the limiting amplifier, the CML stages and bias from their schematics. The source column says "extracted" for that. signoff's own table marks these rows "schematic", because not every cell of the netlist is extracted. `doc/datasheet.md` has the curves and says how each figure was made.

| Row (limit) | Bench | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBohm (>= 74) | ac | extracted | 83.6 | 83.7 | 83.2 | 84.4 | 81.4 |
| -3 dB bandwidth, MHz (>= 350; 450 stretch) | ac | extracted | 488 | 429 | 409 | 596 | 522 |
| Peaking, dB (<= 1.5) | ac | extracted | 0.00 | 0.13 | 0.00 | 0.00 | 0.00 |
| Input noise to 350 MHz, uA rms (<= 0.8, .noise estimate) | noise | extracted | | | 0.343 | | |
| Noise at the decision to 10 GHz, uA rms (<= 0.60 at tt, own row, .noise estimate) | decision_noise | extracted | 0.966 (missed) | 0.799 | 1.008 | 0.987 | 1.129 |
| Bit errors, PRBS7 after the clocked search (0) | receive | extracted | 0 | 0 | 0 | 0 | 0 |
| Search completes, code check within 0.5 uA (1) | receive | extracted | 1 | 1 | 1 | 1 | 1 |
| Eye opening, UI (>= 0.7) | receive | extracted | 0.972 | 0.925 | 0.977 | 0.969 | 0.983 |
| Bit errors at 12 uA pp, thr_code +12 over the 27 C code (0, own row) | sensitivity_eye | extracted | 0 | 0 | 0 | 0 | 0 |
| Eye opening at 12 uA pp, UI (>= 0.7, own row) | sensitivity_eye | extracted | 0.975 | 0.952 | 0.992 | 0.994 | 0.990 |
| Supply power, mW (<= 16) | receive | extracted | 8.62 | | | | |
| Local loop phase margin, deg (>= 45) | loop | extracted | 81.1 | 67.5 | 86.5 | 58.6 | 98.1 |
| Local loop gain, dB (printed) | loop | extracted | 7.5 | 7.7 | 6.7 | 9.0 | 6.4 |
| Start-up memory, mV (<= 2) | startup | extracted | 0.01 | 0.03 | 0.03 | 0.00 | 0.01 |
| Start-up step ratio (>= 0.8) | startup | extracted | 0.937 | 0.960 | 0.998 | 0.988 | 0.993 |
| Threshold at thr_code +30, uA (15 +/- 0.5, own row) | threshold | extracted | 14.97 | 14.73 | 15.14 | 14.88 | 14.87 |
| Model bandwidth against the chain, % (<= 10) | model | model and extracted | 3.7 | 2.2 | 2.3 | 1.3 | 2.2 |
| Model -3 dB bandwidth / chain, MHz | model | model / extracted | 472 / 490 | 440 / 430 | 401 / 410 | 589 / 597 | 512 / 523 |
| Sensitivity at BER 1e-12, uA pp (<= 12 at tt, stretch; 15 elsewhere, goal) | model | model | 16.2 (missed) | 14.8 | 17.6 (missed) | 16.8 (missed) | 18.2 (missed) |
| Noise at the decision, uA rms (printed) | model | model | 0.893 | 0.785 | 0.958 | 0.949 | 1.033 |
| Drift from a 27 C trim, uA (printed, 10 samples) | model | extracted | 1.18 | 1.25 | 1.25 | 1.13 | 1.13 |
| Trim yield at 511 votes, % (printed) | model | model | 99.87 | 99.89 | 99.98 | 99.36 | 99.75 |
| Offset sigma from the blocks, uA (printed) | model | model (30 samples a block) | 5.61 | 5.36 | 4.72 | 6.79 | 6.10 |

The sensitivity and trim yield rows of the specification are judged at tt, and the model prints them at every corner. The sensitivity counts as threshold error the worst residual after trim and the drift from a 27 C trim, both from the model bench's own transistor runs at the corner.

| Mismatch row (limit) | Bench | Source | Samples | Result |
|---|---|---|---|---|
| Offset before trim, uA (printed) | trim_dc | extracted | 30 at ss_cold | -10.09 to +6.07, sigma 3.91 |
| Residual after trim, uA (<= 0.5) | trim_dc | extracted | 30 at ss_cold | 0.253 at worst |
| Drift from -40 to 125 C after a 27 C trim, uA (<= 3) | trim_drift | extracted | 15 at ss_cold, 15 at ff_hot | 1.38 at worst |

| Logic row (limit) | Bench | Result |
|---|---|---|
| Failed tests of the cocotb bench around the model (0) | logic | 0 of 9 tests, 108,364 checks over 1,748 searches |
| Outputs unknown after reset (0) | logic_reset | 0 over 3,609 clock edges |
| Routing and antenna violations (0) | flow | 0 |
| Worst setup slack, slow and fast, 5 % derate, ns (>= 0) | flow | 3.080 (slow) |
| Worst hold slack, slow and fast, 5 % derate, ns (>= 0) | flow | 0.143 (slow) |

The core's own configuration, `signoff/sylrx_core.toml`, checks rx_core with zero DRC errors in Magic and in the kit's KLayout deck, an LVS match, and its loop bench driven from bias and loaded by la_input. signoff counts that row as met on the schematic because bias and la_input have no layout, so it is listed as a tool item in `signoff/pending`.

### Misses and open points

- The noise at the decision is 0.97 uA at tt against the 0.60 uA of its row (2.60 uA before the input stage was resized), and the model's sensitivity is 16.2 uA pp at tt against the 12 uA pp stretch (36.9 before). M3's voltage noise across the photodiode's capacitance is still half of the noise. In this topology more gm in M3 comes from a smaller R_D3, which divides every gate offset in the loop by less, so the three recorded attempts stopped at 0.79 to 0.90 uA on the schematic (`doc/notes/decision_noise.md`).
- The same trade raised the offset spread before trim to 3.91 uA sigma over trim_dc's samples and 4.7 to 6.8 uA from the model's block samples, against the plan's 3 uA. The residual and drift rows are met in every sample, but the +16.75 uA end of the usable range caps the model's trim yield at 99.36 to 99.98 % against 99.99 %.
- trim_ctrl votes 511 times a bit, which brings every corner within 0.01 % of a noiseless search. The drift after a 27 C trim rose from 1.04 to 1.38 uA with the offset spread.

The threshold row is the project's own (15 +/- 0.5 uA at thr_code +30). The receive bench runs the clocked search with the logic in the loop at every corner, with -3.3 uA injected, and with one vote a bit where production uses trim_ctrl's default count, because its transient is noiseless. The 12 uA pp bench holds the code that the search finds at 27 C, plus 12, on the DAC pins. The crossings of the specification's ranges outside the locked corners are run by `make crossed` and `make crossed-schematic`, with results in `doc/crossed_corners.md`. `make crossed` was rerun on the resized input stage with rx_core extracted, and every row is met at every crossing (55.7 deg of loop margin and 411 MHz at worst, both at ff_cold_highrc); `make crossed-schematic` was not rerun.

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
