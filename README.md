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

All figures come from the schematic (xschem netlists with junction areas and estimated wire loads), simulated by `signoff run signoff/sylrx.toml` in CI. Nothing is drawn or extracted yet, so the extracted rows of the specification are not signed off.

RESULTS_TABLE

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
