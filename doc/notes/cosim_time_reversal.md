# Co-simulation time reversal in the receive bench

The first transistor-level receive run printed "time reversal in Icarus Shim VPI" about ten times, each near a dout edge or a control edge. ngspice had rejected a time step after the logic had already been advanced to its end, and Icarus cannot step back. signoff takes any ngspice error as a void run.

The back-steps were 6 to 8 ps. The shim reports only those larger than one Verilog tick, so we set the logic's timescale to 1ns / 100ps, coarser than the bench's largest analog step of 20 ps. Logic events now land on a 100 ps grid, which is far below the 20 ns clock period.
