# Missing VVP file hangs ngspice

When the file named in `sim_args` of the d_cosim model does not exist, Icarus reports "Unable to open input file" and ngspice then hangs instead of exiting. Our first missing-file test waited out its 120 s time-out.

The cosim tests now check that `build/trim_ctrl.vvp` exists before ngspice is started, and a time-out is turned into a failure. Benches should name the file as `$ROOT/build/trim_ctrl.vvp` on the `.model` line, so that the sign-off tool links it into the run folder.
