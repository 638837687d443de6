# Stock OpenROAD flow of trim_ctrl

The trim logic (`rtl/trim_ctrl.sv`) goes through the stock OpenROAD flow for sky130hd unchanged. Yosys reads the SystemVerilog through its built-in read_slang. The flow repairs and times the slow and fast corners together in one session, with a 5% derate on cells and nets at both. `flow/run.py` runs the whole flow and prints the three figures that the flow rows of `signoff/sylrx.limits.toml` judge.

## Settings

`flow/config.mk` holds the settings below. Everything else is the platform's default.

| Setting | Value |
|---|---|
| DESIGN_NAME | trim_ctrl |
| SYNTH_HDL_FRONTEND | slang |
| DIE_AREA | 0 0 100 100 (um) |
| CORE_AREA | 5.52 5.44 94.3 95.2 (um, on the unithd grid) |
| PLACE_DENSITY | 0.50 |
| CORNERS | slow fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| HOLD_SLACK_MARGIN | 0.1 ns |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl |

The flow's own final report gives a single worst slack over all corners. `flow/corner_slack.tcl` therefore writes the worst setup and hold slack of each corner to `6_corner_slack.rpt` once the SPEF is read. Setup includes recovery and the dout bound, and hold includes removal.

SKIP_CTS_REPAIR_TIMING and a POST_CTS_TCL are not used. Our port delays are fixed against the ideal clock edge rather than against the mean clock arrival, so sourcing the SDC again after the tree would change nothing, and the flow's own repair after CTS closes hold at both corners.

## Constraints

`flow/constraint.sdc` sets a 20 ns clock on clk (50 MHz) with 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries 10 fF.

| Port | Constraint |
|---|---|
| rst_n, trim_start, thr_code | input delay 0.5 ns min, 4.0 ns max |
| code_out, trim_done, dac_sign, dac_mag, dac_half | output delay 0.0 ns min, 4.0 ns max |
| dout | max delay 5 ns ignoring clock latency, no hold check |

dout comes straight from the comparator and is sampled only by the two-flop synchroniser, so it has no clocked budget. The 5 ns bound keeps the wire to the first flop short.

## Results

The run below is the one `signoff sim` made of the bench with VOTES at its default of 2047.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack | 3.075 ns | 4.807 ns |
| Worst hold slack | 0.446 ns | 0.160 ns |

- Routing DRC violations after detailed routing: 0. Antenna violations: 0, with no diode inserted.
- Yosys maps the RTL to 278 cells (2724 um2), of which 49 are flip-flops.
- After routing the block has 416 cells (105 of them tap cells and 34 timing repair buffers) with 3256 um2 of cell area, which is 41% of the core.
- The worst setup path runs from thr_code through the threshold adder to dac_mag at the slow corner.
- The whole flow took 200 to 360 s on this machine (278 s for the run above), and 240 s pinned to one core. Pin access in global and detailed routing takes most of it.

## Running it by hand

From the project root, with FLOW_HOME and PDK_ROOT set:

```
python3 flow/run.py
```

It empties and uses `build/flow/work` as the flow's WORK_HOME (under SIGNOFF_DIR when signoff runs it), writes the make output to `make.log` there, and prints `violations`, `setup_slack_ns` and `hold_slack_ns`. Any failed stage, missing report, unreadable line or missing corner makes it exit 1 without figures. Routing violations are counted in `5_route_drc.rpt` and must agree with the last count in `5_2_route.log`. Antenna violations are the nets that the last check in that log reports. The flow alone can be run as

```
make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow/work
```

The flow's `make lvs` fails as installed on this machine, so it is never called.
