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

The core (both TIA halves, the cross-coupled pair, the trim DAC and the replica's MIM) is drawn in Magic by `layout/rx_core.tcl`. The halves are mirror images about the centre line with the pair on it, and the 63 DAC units and the half unit form one common-centroid array under a ring of dummies, with the MIM above it. The core measures 126.9 by 184.6 um (23,432 um2).

![rx_core layout](doc/datasheet/layout.png)

## Results

The figures below come from `signoff run signoff/sylrx.toml` on this commit, which ended SIGNOFF PASS, and the same figures are printed by CI. In every transistor row rx_core is simulated from its extracted layout (Magic, capacitance only), and the limiting amplifier, the CML stages and bias from their schematics. The source column says "extracted" for that. signoff's own table marks these rows "schematic", because not every cell of the netlist is extracted. `doc/datasheet.md` has the curves and says how each figure was made.

| Row (limit) | Bench | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBohm (>= 74) | ac | extracted | 84.7 | 84.6 | 84.1 | 85.5 | 82.8 |
| -3 dB bandwidth, MHz (>= 350; 450 stretch) | ac | extracted | 593 | 549 | 542 | 724 | 602 |
| Peaking, dB (<= 1.5) | ac | extracted | 0.00 | 0.17 | 0.00 | 0.00 | 0.00 |
| Input noise to 350 MHz, uA rms (<= 0.8, .noise estimate) | noise | extracted | | | 0.583 | | |
| Bit errors, PRBS7 after the clocked search (0) | receive | extracted | 0 | 0 | 0 | 0 | 0 |
| Search completes, code check within 0.5 uA (1) | receive | extracted | 1 | 1 | 1 | 1 | 1 |
| Eye opening, UI (>= 0.7) | receive | extracted | 0.967 | 0.923 | 0.973 | 0.965 | 0.982 |
| Supply power, mW (<= 16) | receive | extracted | 8.64 | | | | |
| Local loop phase margin, deg (>= 45) | loop | extracted | 73.6 | 62.1 | 71.6 | 69.3 | 89.1 |
| Local loop gain, dB (printed) | loop | extracted | 9.0 | 9.3 | 7.9 | 10.3 | 7.9 |
| Start-up memory, mV (<= 2) | startup | extracted | 0.01 | 0.04 | 0.02 | 0.01 | 0.01 |
| Start-up step ratio (>= 0.8) | startup | extracted | 1.000 | 0.995 | 0.999 | 0.951 | 0.956 |
| Threshold at thr_code +30, uA (15 +/- 0.5) | threshold | extracted | 14.98 | 14.73 | 15.14 | 14.91 | 14.94 |
| Model bandwidth against the chain, % (<= 10) | model | model and extracted | 1.6 | 5.9 | 1.9 | 2.5 | 0.6 |
| Model -3 dB bandwidth / chain, MHz | model | model / extracted | 604 / 595 | 583 / 550 | 554 / 544 | 707 / 725 | 607 / 603 |
| Sensitivity at BER 1e-12, uA pp (<= 12, stretch) | model | model | 36.9 (missed) | 33.5 | 40.4 | 38.1 | 42.5 |
| Trim yield, % (printed) | model | model | 99.999 | 100.0 | 99.998 | 99.999 | 99.996 |
| Noise over the whole band, uA rms (printed) | model | model | 2.40 | 2.11 | 2.62 | 2.47 | 2.69 |
| Offset sigma from the blocks, uA (printed) | model | model (30 samples a block) | 3.22 | 3.09 | 2.89 | 3.61 | 3.49 |

The sensitivity and trim yield rows are judged at tt, and the model prints them at every corner.

| Mismatch row (limit) | Bench | Source | Samples | Result |
|---|---|---|---|---|
| Offset before trim, uA (printed) | trim_dc | extracted | 30 at ss_cold | -6.36 to +7.10, sigma 3.44 |
| Residual after trim, uA (<= 0.5) | trim_dc | extracted | 30 at ss_cold | 0.251 at worst |
| Drift from -40 to 125 C after a 27 C trim, uA (<= 3) | trim_drift | extracted | 15 at ss_cold, 15 at ff_hot | 1.04 at worst |

| Logic row (limit) | Bench | Result |
|---|---|---|
| Failed tests of the cocotb bench around the model (0) | logic | 0 of 9 tests, 205,132 checks over 1,748 searches |
| Outputs unknown after reset (0) | logic_reset | 0 over 14,361 clock edges |
| Routing and antenna violations (0) | flow | 0 |
| Worst setup slack, slow and fast, 5 % derate, ns (>= 0) | flow | 3.075 (slow) |
| Worst hold slack, slow and fast, 5 % derate, ns (>= 0) | flow | 0.160 (fast) |

The core's own configuration, `signoff/sylrx_core.toml`, checks rx_core with zero DRC errors in Magic and in the kit's KLayout deck, an LVS match, and its loop bench driven from bias and loaded by la_input. Its loop phase margin is 62.1 to 89.1 deg over the corners. signoff counts that row as met on the schematic because bias and la_input have no layout, so it is listed as a tool item in `signoff/pending`.

### Misses and open points

- The sensitivity stretch row is missed by a factor of three. The noise row stops at 350 MHz, but the input-referred density rises with frequency across the photodiode's capacitance and the chain keeps gain to about 2 GHz, so the comparator sees 2.1 to 2.7 uA rms. The receiver decodes 30 uA pp in every (noiseless) transistor run, but the model puts the BER there near 1e-9. A band limit alone cannot reach 12 uA pp while the bandwidth row holds; `doc/notes/decision_noise.md` gives the analysis.
- The same noise reaches the trim search, so trim_ctrl votes 2047 times a bit. With 255 votes the model's trim yield was 97.0 % at tt.
- The offset spread before trim is 3.44 uA sigma in trim_dc's 30 samples and 3.09 uA from the model's block samples at ss_cold, above the plan's 3 uA budget. The residual row is met in every sample; `doc/notes/offset_spread.md` gives the shares.

The threshold row is the project's own (15 +/- 0.5 uA at thr_code +30). The receive bench runs the clocked search with the logic in the loop at every corner, with -3.3 uA injected, and with one vote a bit where production uses trim_ctrl's default count, because its transient is noiseless. The crossings of the specification's ranges outside the locked corners are run by `make crossed` and `make crossed-schematic`, with results in `doc/crossed_corners.md`.

Misses and parts not built yet are listed in `signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice with XSPICE and d_cosim, Icarus Verilog, xschem, Magic, KLayout, netgen, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool. The Python packages (numpy, scipy, matplotlib, cocotb and pytest) come from PyPI through `make setup`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

```
make signoff     # installs the Python packages, builds everything, runs the sign-off
make test        # installs the Python packages, builds everything, runs the tests
```

`make layout` draws the core into `build/layout/`. `make blocks` runs the block benches under `benches/blocks/` at every corner, and `make crossed` and `make crossed-schematic` run the crossed corners. After a sign-off run, `make datasheet` draws the curves under `doc/datasheet/` from its results, and `make typical` copies the model's parameters at tt into `python/sylrx/typical.json`, which the logic bench reads. `python3 flow/run.py` runs the stock OpenROAD flow of trim_ctrl by hand. CI (`.ci/run`) installs what it uses, calls `make test`, runs `signoff run` on every configuration in `signoff/`, and draws the datasheet curves from that run into `build/`.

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
