# sylrx

sylrx is a DC-coupled 500 Mb/s optical receiver hard macro for SKY130 1.8 V devices. It takes the photocurrent of a large-area photodiode on plastic fibre, decides each bit against a threshold set by a signed trim DAC, and delivers CMOS data. The input stage is a pseudo-differential common-gate TIA whose local loop (a common-gate then a common-source stage) carries a cross-coupled active-feedback pair with its own tail. A three-stage limiting amplifier, a CML buffer and a CML-to-CMOS converter follow. Nothing in the signal path is AC-coupled, so data of any run length passes. The threshold and the offset correction are one static current, found once in production by a successive-approximation search in the trim logic and then fused.

```
            rx_channel (drawn)
 vdd -|>|- ina --+  rx_core
  photodiode     +- tia_half (active) ---- outa --+
                 |   tia_xpair (M_F pair, own tail)|
 2.15 pF MIM - inr - tia_half (replica) -- outr --+- la_input - la_stage x2 - cml_buf - cml2cmos -+- dout
                 +- dac (sign, 6 bit, half unit) <-- code -- trim_ctrl <-- sync(dout) ----------------+
 ibias -- bias: DAC reference diode, mirrors to the TIA sinks, the M_F tail, the DAC and vg3;
          constant-gm cell on res_high_po for the LA and CML tails
```

The whole analog channel is drawn in Magic. `layout/rx_channel.tcl` places the drawn core, the column of la_input, two la_stage, cml_buf and cml2cmos on the core's axis above it, and bias beside the column, and wires them. Each block has a script of its own, and every script takes its paint, via, tap, port and device helpers from `layout/shapes.tcl`. The input pairs are common-centroid (A B B A), the loads mirrored, the bias mirrors in rows with dummies and the DAC's reference diode in an array of DAC units with a ring of dummies. The TIA, bias and la stages return to one pair of supply pins and cml_buf and cml2cmos to another, so the switching stages' currents meet the TIA's only at the pads. The channel measures 218.3 by 347.9 um (75,942 um2), within the 250 um of a photodiode pitch.

| Cell | Area, um2 | Wiring capacitance, fF |
|---|---|---|
| rx_core | 19,287 | 2,244 |
| bias | 15,331 | 1,349 |
| la_input | 802 | 62 |
| la_stage (two) | 697 | 52 |
| cml_buf | 899 | 89 |
| cml2cmos | 1,134 | 97 |
| rx_channel | 75,942 | 4,106 (about 160 between the blocks) |

![rx_channel layout](doc/datasheet/layout.png)

## Results

The figures below come from the CI run of `signoff run` on every configuration in `signoff/`, on a clean clone of 8f956d5. signoff/sylrx.toml ended SIGNOFF OPEN with only the decision-noise row of `signoff/pending` failing, and every other configuration SIGNOFF PASS. In every transistor row all six blocks are simulated from their layouts: signoff extracts each block, its parallel fingers and units are merged into one instance each (`make extracted`, `doc/notes/extracted_cpu.md`), and signoff matches that netlist against the schematic before each run. signoff's own table marks these rows met, not met on the schematic. The macro's rows take each block from its own extraction and so leave out the wires between the blocks; the channel's configuration repeats the small-signal rows on the channel extracted flat.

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

The sensitivity and trim yield rows of the specification are judged at tt, and the model prints them at every corner. The sensitivity counts as threshold error the worst residual after trim and the drift from a 27 C trim, both from the model bench's own transistor runs at the corner.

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

Each drawn block's configuration finds zero DRC errors in Magic and in the kit's KLayout deck and an LVS match, and simulates the block and its fixtures (bias, the next stage) from their extractions.

| Logic row (limit) | Bench | Result |
|---|---|---|
| Failed tests of the cocotb bench around the model (0) | logic | 0 of 9 tests, 92,236 checks over 1,748 searches |
| Outputs unknown after reset (0) | logic_reset | 0 over 1,817 clock edges |
| Routing and antenna violations (0) | flow | 0 |
| Worst setup slack, slow and fast, 5 % derate, ns (>= 0) | flow | 2.495 (slow) |
| Worst hold slack, slow and fast, 5 % derate, ns (>= 0) | flow | 0.157 (fast) |

### Misses and open points

- The noise at the decision is 0.82 uA at tt against the 0.60 uA of its row (0.84 uA with only the core drawn, 2.60 uA before the input stage was resized), and the model's sensitivity is 14.0 uA pp at tt against the 12 uA pp stretch, and 15.8 and 16.1 uA pp at ss_hot and ff_hot against their goal of 15. M3's voltage noise across the photodiode's capacitance is still half of the noise. Four recorded attempts are in `doc/notes/decision_noise.md`.
- The 450 MHz bandwidth stretch is given up at ss_cold (428 MHz) and ss_hot (414 MHz), because the band was shaped for the noise. The drawn blocks first took 9 % of the band, which la_input's smaller MIM pairs and la_stage's shorter loads gave back (`doc/notes/drawn_band.md`). The channel extracted flat reads 400 MHz at ss_hot, 14.4 % above the row, because the wires between its blocks take another 3 %.
- The offset spread before trim is 3.7 uA sigma over trim_dc's samples and 3.6 to 5.1 uA from the model's block samples, above the plan's 3 uA. The residual and drift rows are met in every sample. With 5.1 uA at ff_cold, 0.04 % of the parts fall outside the DAC's trim range there (trim yield 99.962 %); more votes do not change that.

The threshold row is the project's own (15 +/- 0.5 uA at thr_code +30). Every bench feeds ibias from a PMOS mirror on vdd (`benches/reference.inc`), so the supply power includes the mirror's 40 uA, and the reference_start rows start the macro from that mirror after a 200 ns ramp with a 1 us brown-out, after a 50 us ramp and from the reference's zero-current state (`doc/notes/reference_start.md`). The receive bench runs the clocked search with the logic in the loop at every corner, with -3.3 uA injected, and with one vote a bit where production uses trim_ctrl's default count, because its transient is noiseless. The 12 uA pp bench holds the code that the search finds at 27 C, plus 12, on the DAC pins. The crossings of the specification's ranges outside the locked corners are run by `make crossed` and `make crossed-schematic`, with results in `doc/crossed_corners.md`. `make crossed` was rerun with every block drawn and ibias fed from a PMOS mirror, and every row is met at every crossing (51.1 deg of loop margin and 388 MHz at worst, both at ff_cold_highrc); `make crossed-schematic` was not rerun.

Misses and parts not built yet are listed in `signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice with XSPICE and d_cosim, Icarus Verilog, xschem, Magic, KLayout, netgen, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool. The Python packages (numpy, scipy, matplotlib, cocotb and pytest) come from PyPI through `make setup`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

```
make signoff     # installs the Python packages, builds everything, runs the sign-off
make test        # installs the Python packages, builds everything, runs the tests
```

`make layout` draws every block and the channel into `build/layout/`, and `make extracted` writes the merged extractions that the macro's benches simulate into `build/merged/`. `make noise-sources` lists each device's share of the noise at the decision on the extracted core at tt and ss_hot. `make blocks` runs the block benches under `benches/blocks/` at every corner, and `make crossed` and `make crossed-schematic` run the crossed corners. After a sign-off run, `make datasheet` draws the curves under `doc/datasheet/` from its results, and `make typical` copies the model's parameters at tt into `python/sylrx/typical.json`, which the logic bench reads. `python3 flow/run.py` runs the stock OpenROAD flow of trim_ctrl by hand. CI (`.ci/run`) installs what it uses, calls `make test`, runs `signoff run` on every configuration in `signoff/`, and draws the datasheet curves from that run into `build/`.

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `tia_half`, `tia_xpair`, `dac`, `la_input`, `la_stage`, `cml_buf`, `cml2cmos`, `bias` |
| `layout/` | Magic Tcl of the channel (`rx_channel`), the core (`rx_core` with `tia_half`, `tia_xpair`, `dac`), `la_input`, `la_stage`, `cml_buf`, `cml2cmos`, `bias`, and the shared helpers `shapes.tcl` |
| `spice/` | hand-written levels above the leaves: `rx_core`, `la`, `rx_channel` (the analog macro) |
| `rtl/trim_ctrl.sv` | trim logic: synchroniser, search, threshold adder, DAC drive |
| `flow/` | stock OpenROAD flow of trim_ctrl: config, constraints and the script |
| `benches/` | ngspice decks and command benches of the rows, the model bench, the cocotb bench and reset test of the logic, and the receive bench's logic wrapper |
| `python/sylrx/` | model, search definition, measurement code, stimulus writer, datasheet curves, in-process ngspice, the merge of parallel extracted devices |
| `tests/` | pytest tests, co-simulation cases and planted faults |
| `signoff/` | sign-off configurations (`sylrx` for the macro, `sylrx_core` for the drawn core, `rx_channel` for the drawn channel, one for each other drawn block), the locked limits, the blocks' shared corners and the pending list |
| `doc/` | datasheet and its curves, design review table and design notes |

## Pins

| Pin | Direction | Function |
|---|---|---|
| ina | analog in | photodiode anode; photocurrent flows into ina |
| ibias | analog in | 20 uA reference current into the macro, from a source that stays at or below vdd (the rows hold with a PMOS mirror on vdd). The pin sits at 0.54 V (ff_hot) to 0.66 V (ss_cold), 0.96 to 1.44 V below vdd |
| dout | out | CMOS data, high for light |
| clk | in | trim clock, 50 MHz in the benches |
| rst_n | in | asynchronous reset, active low; clears the trim code only |
| trim_start | in | starts the search, with the input dark |
| thr_code[6:0] | in | signed threshold code (+30 for 15 uA in production, the fused code in use) |
| code_out[6:0] | out | sat(c + thr_code), for the fuses |
| trim_done | out | search finished and the fused code applied |
| vdd, vss | supply | 1.62 to 1.98 V; each in two pieces on the channel's left edge, the lower pair for the TIA, bias and la stages, the upper pair for cml_buf and cml2cmos, joined at the pads |
