Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and a second time later on. Each finding below was worked as a concrete case. The table keeps the case, its severity, what was done, and the bench or run that now covers it. Findings that came up while the first cut was simulated are listed after the review findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With M_F's source on vss and its gate on the other half's b, the loop a, M5, b, M_F, a is positive in common mode (gain 2.25 at tt, 4.4 at ss_cold). The slow input node cannot hold it, so reception rings, and a second DC state exists once A times A_AF exceeds about 1.1.
     - high
     - ``tia_xpair`` has its own tail, so M_F acts on the difference only. The first cut still showed a common-mode loop margin of 11 deg at tt with A near 5, so R_D3 and M5 were cut. Both M5 sources now also share one 250 ohm resistor in rx_core, which degenerates the common-mode loop alone.
     - ``loop`` (common-mode and differential margins, the worse printed), ``startup`` (equal kicks, start from b = vdd and a = 0), ``receive`` at every corner
   * - R2
     - A two-clock step reads the previous trial through the two-flop synchroniser. With +5 uA the search ends at +32 instead of +10.
     - high
     - Four clocks a step, 28 a search.
     - ``tests/test_cosim.py`` (28 clocks, trial codes step for step); ``receive`` search row
   * - R3
     - A gain-0.9 CML buffer sits 70 mV below vdd, which puts an NMOS pair with a pfet_01v8 mirror 0.5 V into triode, so dout sticks.
     - high
     - pfet_01v8_lvt mirror in ``cml2cmos``; ``cml_buf`` output common mode held about 0.22 V or more below vdd (0.225 V at ss_cold, measured at every corner).
     - ``receive`` decode at every corner; ``benches/blocks/cml_buf.sp``
   * - R4
     - A PMOS sign switch cannot pass current into ina or inr at 0.30 to 0.45 V with abs(VT) near 1.16 V at ss_cold.
     - high
     - NMOS steering and sign switches, driven by inverters inside the DAC.
     - ``threshold`` (DAC full scale of each sign printed at every corner); ``trim_dc`` (residual at ss_cold); ``benches/blocks/dac_dc.sp``
   * - R5
     - With tails mirrored from a temperature-constant reference, the gain of four gm R stages falls 7 to 12 dB at ff_hot.
     - high
     - LA, CML and cml2cmos tails from a constant-gm cell on res_high_po with a start-up circuit.
     - ``ac`` transimpedance at ff_hot (80.6 dBohm); ``startup`` chain current after every ramp
   * - R6
     - A sign-first search rounds negative offsets the wrong way (-3.1 uA ends at -5).
     - high
     - Plain binary search on u = c + 64, keeping a bit when dout is high, -64 clamped to -63.
     - ``tests/test_search.py`` (quarter-LSB offsets of both signs), ``tests/test_cosim.py``, ``trim_dc``, ``receive`` with -3.3 uA (code -7 at tt)
   * - R7
     - The planned poles give 318 MHz at ss_hot once the photodiode's 20 ohm and 0.4 pF are included.
     - high
     - Input resistance at most 100 ohm at ss_hot, faster LA and CML poles. The model is still to multiply the poles with the photodiode network.
     - ``ac`` bandwidth (717 MHz at ss_hot); model_bandwidth is pending with the model
   * - R8
     - A symmetric stuck state reads 0 mV between opposite kicks and a step ratio near 1.
     - medium
     - ``startup`` adds equal kicks and a start from b = vdd, a = 0, compares every TIA node with the unkicked slow ramp, and prints each half's b.
     - ``startup`` at every corner
   * - R9
     - After a reset nothing restores the trim, so every zero of a +3 uA part reads as a one.
     - medium
     - Reset clears c only, and the DAC carries sat(c + thr_code) outside a search.
     - ``receive`` second phase (fused code on thr_code, reset, no search, one PRBS7 period); ``tests/test_cosim.py``
   * - R10
     - The offset list left out M1, M3 and the later stages.
     - low
     - M3 at 5 um2, R_D1 5.73 um wide and 123 um2, LA loads at 17 um2. A DC deck over 100 samples then showed 4.6 uA sigma at ss_cold, with M5 (2.8 uA) and the first LA pair (3.6 uA) as the largest shares. R_D3 and M5 were raised once the common-mode loop was degenerated, and the first LA stage became la_input with four times the pair area, which gave 3.5 uA sigma. The spread is still above the 3 uA budget, because a larger first pair or R_D1 costs bandwidth or the TIA output's headroom. The positive trim range above the default threshold (+16.75 uA) is 4.8 sigma.
     - ``trim_dc`` offset_untrimmed (30 samples at ss_cold); ``trim_drift``; ``doc/notes/offset_spread.md``, ``doc/notes/offset_drift.md``
   * - S1
     - The search takes one dout sample a bit. With 0.65 uA rms of input noise and +0.4 uA of offset, the first trial reads low in about 16 % of searches and the residual becomes 0.9 uA. No bench has noise.
     - high
     - Each bit is decided by majority over VOTES synchronised samples (2047 in production from C7, 255 from D1, one in the transistor benches, whose transients are noiseless).
     - ``tests/test_search.py`` (seeded noisy comparator), ``tests/test_cosim.py`` (VOTES of 1, 3 and 5, a wide count, and the production build's first decision); the logic bench's noisy cases against the model
   * - S2
     - A constant-gm cell that never starts leaves the LA dead, yet startup_latch and startup_stick read only TIA nodes and pass.
     - high
     - ``startup`` reads a 1 uA step at the CML buffer output against its .ac gain, and the LA chain's supply current after each ramp against its operating point. Either one pulls step_ratio below its limit.
     - ``startup`` at every corner
   * - S3
     - A search that reads a slowly recovering dout can end at -4 instead of -7 and still raise trim_done, and 30 uA pp still decodes.
     - high
     - search_done is 1 only when trim_done is high and the returned code, applied alone to the same transistors, leaves at most 0.5 uA. The check is a slow ramp of the light (6 uA in 500 ns) in the same transient, so it is quasi-static rather than an operating point.
     - ``receive`` search row at every corner
   * - F1
     - pfet_01v8 at W=0.42 L=20 gives a negative pclm at the slow corner, and the whole mismatch run stops.
     - medium
     - Start-up pull-ups drawn at L=10.
     - ``trim_dc`` at ss_cold; ``doc/notes/pfet_bin_pclm.md``
   * - F2
     - d_cosim cannot step Icarus back when ngspice rejects a time step, and a back-step larger than one Verilog tick is reported as an error that voids the run.
     - medium
     - Logic timescale 1ns / 100ps, coarser than the bench's 20 ps largest analog step.
     - ``receive``; ``doc/notes/cosim_time_reversal.md``
   * - F3
     - The DAC's pb sink (W=3 L=2.5) copied the W=6 L=2.5 reference diode at 84 to 94 % of the intended half, because W=3 is another model bin, and its drain sat at 0.30 V at ss_cold. The reference pin at about 0.9 V let the 1 Mohm source shunt add 0.7 to 1.1 uA. The step was 0.44 to 0.48 uA, so thr_code = +30 set 13.2 to 14.4 uA instead of 15 uA.
     - medium
     - The DAC reference diode is made of W=40 L=8 units at about 1 uA/sq, which the pb sink copies with the same units, and ibias enters it directly (J1). The benches feed ibias from a PMOS mirror on vdd, which has no shunt. The threshold at +30 reads 14.55 to 15.17 uA on the extracted macro.
     - ``threshold`` row (15 +/- 0.5 uA at every corner, both full scales printed); ``doc/notes/dac_reference.md``
   * - C1
     - A loop bench that drives each M1 gate through a break with no copy of M1 on b leaves b at about 20 fF instead of 46 fF and reads the differential margin about 10 deg high.
     - high
     - Each M1 gate leaves rx_core on its own pin beside b. The loop bench joins each pair through a 0 V source and measures both modes by Tian's double injection, so no size is typed in the deck. Read this way, the schematic's common-mode margin was 45.4 deg at ss_cold, so both M5 sources now share one 250 ohm resistor that takes common-mode gain only.
     - ``loop`` (both configurations, every corner); ``tests/test_loop_margin.py`` (a gate load on the return node that a method without it misses by 5 deg); ``doc/notes/tia_common_mode_loop.md``
   * - C2
     - The first circuit fault edited the tia_xpair schematic, which no simulated netlist holds once rx_core is extracted, so peaking could not fail.
     - high
     - The fault puts the constant-gm cell's start-up pull-down gate on vss, in bias's schematic and layout alike. With bias drawn, the macro's startup ramps start the cell even without its pull-down, so the fault is caught by the bias configuration's start from the zero-current state (see H4).
     - the fault check of ``signoff/bias.toml`` (bias_startup_zero)
   * - C3
     - A core bench with nb, pb, pc and vg3 from fixed voltages leaves the 400 uA sinks at about half current at ss_cold, and the source impedance on nb sits inside the common-mode loop.
     - medium
     - The core's configuration lists bias and la_input with their layouts. Its loop bench drives rx_core from bias, fed with 20 uA from the same PMOS mirror as the other benches, and loads it with the first LA stage.
     - ``loop`` of ``signoff/sylrx_core.toml`` at every corner
   * - C4
     - trim.py included the signoff netlist and then spice/sylrx.spice, which included the hand-written rx_core. ngspice simulates the first definition read, so which core the command benches simulated depended on the include order, and nothing failed.
     - medium
     - The levels above the blocks include no block, the command benches list every drawn cell, and the trim deck stops when any drawn cell is missing from the netlist, defined twice, or found, with the core's own leaves, in the project's own includes. A layout fault that LVS passes and a row catches is planted.
     - ``tests/test_trim.py`` (missing, doubled and included cells); the layout fault; the ``threshold`` row
   * - C5
     - ff at 1.98 V and -40 C with high R and C raises R_D3 and R_D5 by about a third against ff_cold, and no run put that crossing on the extracted core.
     - medium
     - The crossing configuration ``benches/crossed/crossed.toml`` keeps the loop row at every crossing and is run on the schematic and on the extracted core.
     - ``make crossed-schematic`` and ``make crossed``; ``doc/crossed_corners.md``
   * - C6
     - The command benches drove libngspice, which reads no ``.spiceinit``, so the SKY130 models ran without the kit's HSPICE compatibility while the plain decks ran with it. On the same netlist the chain read 87.5 dBohm and 571 MHz at tt in the library and 84.7 dBohm and 593 MHz in the deck, so the trim benches took their DC figures from another reading of the models.
     - high
     - ``Ngspice`` sources signoff's ``.spiceinit`` when signoff runs the bench, and sets the kit's options itself otherwise. DC sweeps then restart with gmin stepping at every point, so thresholds are found by bisection on operating points.
     - the model bench, whose chain must read what the ac deck reads; ``threshold``, ``trim_dc`` and ``trim_drift``; ``doc/notes/ngspice_compatibility.md``
   * - C7
     - The noise row stops at 350 MHz, but the comparator sees the whole chain. The input-referred density rises with frequency across the photodiode's 2.15 pF, and the whole-band noise is 2.6 uA rms at tt on the transistors (a .noise run of the whole macro to 30 GHz). With 255 votes a bit, the model's trim yield is 97.0 % at tt and 95.5 % at ff_hot, and its sensitivity at BER 1e-12 is 37 uA pp.
     - high
     - trim_ctrl's default vote count was raised to 2047, which gave a trim yield of 99.999 % at tt in the model (255 since the quieter input stage of D1). The sensitivity stretch row stays unmet, because a band limit alone reaches only about 16 uA pp while the bandwidth row holds.
     - ``model`` (trim_yield, sensitivity, decision noise at every corner); the logic bench's noisy cases against the model's exact search statistics; ``doc/notes/decision_noise.md``
   * - D1
     - With the plan's first noise targets (14 pA/rtHz white, 75 pA/rtHz rising at 1 GHz) and three RC poles near 570 MHz, the integral gives 0.77 to 1.55 uA over the corners, 13 to 25 uA pp. The rising term grows with the cube of the band, so the R and C spread costs 4.5 times its power from ss_hot to ff_cold.
     - high
     - The targets are taken from the integral at each corner. A decision_noise row (whole chain, 1 kHz to 10 GHz) is printed at every corner and judged at tt, and the model prints the sensitivity at every corner. The redesign (M3 in moderate inversion at twice the current, M_F for the new loop and degenerated at DC, sinks at 0.5 V overdrive, la_input filter, larger second LA stages) took the decision noise from 2.60 to 0.84 uA at tt and the model's sensitivity from 36.9 to 14.3 uA pp. The 0.60 uA row and the 12 uA pp stretch are missed after four recorded attempts and stay pending.
     - ``decision_noise`` and ``decision_noise_corners``; the model's ``sensitivity`` and ``sensitivity_corners``; ``make noise-sources``; ``doc/notes/decision_noise.md``
   * - D2
     - "Every other pole at least 2.5 GHz" needs an input resistance of 10 ohm. With 50 to 100 ohm the input network alone is a 0.6 to 1.0 GHz pole, and with the planned filter the chain reads 346 to 441 MHz at ss_hot.
     - high
     - The input network is one of the shaping poles at its own value at each corner. The filter in la_input was sized by a sweep at tt and ss_hot for 403 MHz at ss_hot, 15 % over the row. The model's TIA fit carries the input pole and the loop's pair at each corner, and la_input takes two poles.
     - ``bandwidth`` at every corner on the extracted core (412 MHz at ss_hot); ``model_bandwidth``; ``doc/notes/model_block_load.md``
   * - D3
     - Twice the current in M1 puts the TIA output at 0.82 V at ss_cold against the 0.95 V that la_input needs, and twice the sink current raises the sinks' white noise above the whole 14 pA/rtHz target.
     - high
     - The sink current is unchanged (0.43 mA). M3 takes 0.2 mA of it in moderate inversion, M1 drops to 0.2 mA, so the TIA output rises (1.25 V at ss_cold). The sinks run at 0.5 V of overdrive, which halves their gm. The added input capacitance (M3's source) is counted in the noise runs. The white floor fell from 18.4 to 14.8 pA/rtHz.
     - ``decision_noise``; ``transimpedance`` and ``bandwidth`` at ss_cold; ``startup``; the noise source tables in ``doc/notes/decision_noise.md``
   * - D4
     - With the measured 1.04 uA of drift and 0.25 uA of residual, the threshold error is 1.29 uA, not 0.5, and the sensitivity at 0.70 uA of noise is 13.6 uA pp.
     - medium
     - The model counts the residual after trim and the drift from a 27 C trim, taken from ten seeded mismatch samples of the macro in its own bench at each corner. A short transient at every corner decodes 12 uA pp with thr_code +12 over the code trimmed at 27 C. The drift went from 1.04 to 1.13 uA at worst in trim_drift, and the model's samples read 0.77 to 0.90 uA.
     - the model's ``sensitivity`` and its printed drift; ``decode_12uapp`` and ``eye_12uapp``; ``trim_drift``
   * - D5
     - receive took 737 s a corner against 480 s, and the 2047-vote search is 287 us, which no transistor bench can run.
     - medium
     - receive runs one vote a bit with a 50 ps step and shorter phases (about 65 s a corner), and the 12 uA pp bench holds the code on pins (about 35 s a corner). The cosim tests run long searches in a test build with fewer votes. The production count follows the model: 255 votes give 99.994 % or more at every corner, where 127 do not.
     - CI time in each closing note; ``doc/notes/receive_cpu.md``; ``python3 -m sylrx.model votes``
   * - E1
     - The extracted replica input carried 111 fF more than the active one, almost all to vdd, from Magic's extraction of the MIM generator's full-plate top contact under metal 4.
     - medium
     - The MIM units are painted with small top-plate contacts at their inner corners and the vdd ties kept clear of the joints. ina and inr now differ by 1.5 fF.
     - extraction of rx_core, read net by net (``doc/notes/layout.md``); no automated check compares the two inputs
   * - E2
     - The smaller R_D3 that lowers M3's noise divides the loop's gate offsets by less, and the cross-coupled pair turns any offset on node b into current at node a of the other half. With the new sizes alone the spread before trim rose from 3.44 to 5.5 uA sigma (schematic, 30 samples), and the model's trim yield fell to 99.36 % at ff_cold.
     - medium
     - The pair's tails are split and joined by R_F with C_F across it, so the pair keeps a third of its gm at DC and all of it from about 0.6 GHz, and the second LA stages have twice the pair area. The spread is 4.17 uA over trim_dc's extracted samples, above the plan's 3 uA, and the model's trim yield is 99.994 % or more at every corner.
     - ``trim_dc`` offset_untrimmed; the model's ``trim_yield`` and ``python3 -m sylrx.model votes``; ``doc/notes/decision_noise.md``, ``doc/notes/offset_spread.md``
   * - E3
     - The replica's MIM follows the kit's capacitor corners (2.19 pF at tt, 2.47 pF with high C, 1.93 pF with low C) while the photodiode does not, so the two inputs differ by up to 0.3 pF at the ss and ff corners.
     - low
     - Not changed. Every row is met with the difference in place, because the offset and thresholds are trimmed per part and the bandwidth rows include it.
     - every row at the ss and ff corners
   * - E4
     - The replica's MIM lies over DAC poly and metal 1 edges. The kit's older KLayout deck has a rule (capm.10, off by default) against a MIM straddling nwell, diffusion, poly, li or metal 1. The deck that signoff runs has no such rule.
     - low
     - Not checked against the foundry's rule set, which is not on this machine. The pair's new MIMs were placed over nothing but their own plates, and the older deck with its front-end rules on flags nothing at them. It still flags the replica's MIM over the DAC.
     - the older KLayout deck, run by hand on the drawn core; no check in CI
   * - F4
     - A logic slip that drops the -64 to -63 clamp of the search result sends c = -64 into the adder, which shows on code_out and the DAC pins only while thr_code is above 0.
     - medium
     - Planted as ``tests/faults/trim_clamp_dropped.patch``. The logic bench checks code_out and the DAC pins at thr_code 0, +30 and -30 after every search.
     - ``logic`` (the fault check of ``signoff/sylrx.toml``)
   * - F5
     - Load resistors of every LA stage drawn at half length halve each stage's gain.
     - medium
     - Planted as ``tests/faults/la_load_half.patch``, in the schematics and the layouts alike. The chain loses 12.6 dB at tt (85.9 to 73.3 dBohm), and the model's transimpedance moves with it.
     - ``transimpedance`` (the fault check of ``signoff/sylrx.toml``); the model bench
   * - H1
     - The M1 gates were joined to node b only in the SPICE level above the drawn core. The extracted core had no wire for it, although M1's gate and M5's drain lie about 40 um apart, and the channel's first LVS found ba and br unconnected.
     - high
     - The core draws each gate line on metal 4 to a pin just below b's, so that the loop bench's break keeps the line on the gate side, and the channel joins the pins. Node g gains 4.8 fF, and the loop margin falls by about 2.4 deg (57.6 deg at ss_cold, 52.3 deg at ff_cold).
     - LVS of ``signoff/rx_channel.toml``; ``loop`` in both configurations; ``doc/notes/gate_line.md``
   * - H2
     - The chain rows ran on schematic blocks with estimated wire loads of 5 fF. Drawn and extracted, the blocks lowered the chain's bandwidth by 9 % at every corner (375 MHz at ss_hot), and la_stage's pole fell to 1.89 GHz at ss_hot against its row's 2.0 GHz.
     - high
     - la_stage's loads are a tenth shorter and la_input's MIM pairs smaller (2.1 and 2.4 um), so the blocks' poles return. The drawn channel, with the wires between its blocks, reads 401 MHz at ss_hot.
     - ``ac`` rows; ``la_stage_bandwidth`` and ``la_input_bandwidth`` of the blocks' configurations; the channel's rows in ``signoff/rx_channel.toml``; ``doc/notes/drawn_band.md``
   * - H3
     - signoff's extraction writes every finger and unit as a device of its own, 540 in the macro against 155 after merging parallel ones. The macro's sign-off took 130 CPU-minutes for its rows, over the CI budget on a slower machine.
     - high
     - The macro's benches run on each block's extraction with its parallel devices merged, m and mult set to their count, which signoff matches against the schematic before each run. The figures agree with signoff's own extraction to the printed digit, and the mismatch spread within the 5 % that 240 samples resolve. The trim decks also search with fewer operating points.
     - ``tests/test_merge.py``; the comparison in ``doc/notes/extracted_cpu.md``; CI time in each closing note
   * - H4
     - With bias drawn, the constant-gm cell started in every ramp of the macro's startup bench even without its start-up pull-down, so the planted fault of C2 was no longer caught there.
     - medium
     - The fault is planted against the bias configuration, whose bench starts the cell from its zero-current state at full supply.
     - the fault check of ``signoff/bias.toml``
   * - H5
     - On the drawn blocks startup_stick fell to 0.85 at tt in every run. Trapezoidal integration rang at 10 ns steps on the slow pole of the tails' bias line nbg after the 10 uA pulse and put 2.7 mV on the chain ahead of its 1 uA step.
     - medium
     - The startup deck integrates by Gear. The ratio reads 0.994 at tt and 0.990 at ss_cold.
     - ``startup`` at every corner; ``doc/notes/startup_integration.md``
   * - H6
     - la_stage's block bench drove the stage from the TIA's 1.2 kohm at its common mode, its place before la_input was added, so its bandwidth figure included an input pole that the macro does not have.
     - low
     - The bench drives la_stage from 750 ohm at vdd - 0.2 V, as the stage before it does.
     - ``la_stage_bandwidth`` of ``signoff/la_stage.toml``
   * - H7
     - The cml_cmos bench measured the next rising edge with ``from`` and ``td`` together. ngspice drops ``td`` then, so at one ss_hot run the same edge was found twice and the duty cycle read -1.2e6 %.
     - low
     - The search for the next edge starts 100 ps after the first.
     - ``cml2cmos_duty`` of ``signoff/cml2cmos.toml``
   * - J1
     - From a PMOS mirror on vdd, bias never started at tt, ss_cold or ff_cold, because its common-gate input rested at zero current.
     - high
     - ibias enters the DAC reference diode directly (0.54 to 0.66 V).
     - ``reference_start`` rows at every corner; ``doc/notes/reference_start.md``
