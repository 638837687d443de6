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
     - ``tia_xpair`` has its own tail, so M_F acts on the difference only. The first cut still showed a common-mode loop margin of 11 deg at tt with A near 5, so R_D3 and M5 were cut until the common-mode loop kept 50 deg or more at every corner.
     - ``loop`` (common-mode and differential margins, the worse printed), ``startup`` (equal kicks, start from b = vdd and a = 0), ``receive`` at every corner
   * - R2
     - A two-clock step reads the previous trial through the two-flop synchroniser. With +5 uA the search ends at +32 instead of +10.
     - high
     - Four clocks a step, 28 a search.
     - ``tests/test_cosim.py`` (28 clocks, trial codes step for step); ``receive`` search row
   * - R3
     - A gain-0.9 CML buffer sits 70 mV below vdd, which puts an NMOS pair with a pfet_01v8 mirror 0.5 V into triode, so dout sticks.
     - high
     - pfet_01v8_lvt mirror in ``cml2cmos``; ``cml_buf`` output common mode held at least 0.23 V below vdd (measured at every corner).
     - ``receive`` decode at every corner; ``benches/blocks/cml_buf.sp``
   * - R4
     - A PMOS sign switch cannot pass current into ina or inr at 0.30 to 0.45 V with abs(VT) near 1.16 V at ss_cold.
     - high
     - NMOS steering and sign switches, driven by inverters inside the DAC.
     - ``trim_dc`` (DAC full scale of each sign printed, residual at ss_cold); ``benches/blocks/dac_dc.sp``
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
     - M3 at 5 um2, R_D1 5.73 um wide and 123 um2. The first cut still spread 4.3 uA sigma at tt, because the LA load resistors were 1.1 um2. At 17 um2 the spread is 3.4 uA sigma, still above the 3 uA budget, and the drift row is met.
     - ``trim_dc`` offset_untrimmed (30 samples at ss_cold); ``trim_drift``; ``doc/notes/offset_drift.md``
   * - S1
     - The search takes one dout sample a bit. With 0.65 uA rms of input noise and +0.4 uA of offset, the first trial reads low in about 16 % of searches and the residual becomes 0.9 uA. No bench has noise.
     - high
     - Each bit is decided by majority over VOTES synchronised samples (255 in production, 3 in the transistor bench). The logic bench with input noise is still to come.
     - ``tests/test_search.py`` (seeded noisy comparator), ``tests/test_cosim.py`` (VOTES of 3 and 5); the noisy logic bench is in ``signoff/pending``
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
     - The pb generator's nb sink sits at 0.30 V at ss_cold, near its saturation limit, and the reference loses about 1 uA to its 1 Mohm source shunt. The DAC step in the whole receiver is 0.44 to 0.48 uA instead of 0.5 uA, so thr_code = +30 sets 13.2 to 14.4 uA instead of 15 uA.
     - medium
     - None yet. The residual and decode rows pass with the smaller step. The sink's headroom and the reference's shunt are to be fixed with the corners.
     - ``trim_dc`` (DAC full scale of each sign printed at every sample)

