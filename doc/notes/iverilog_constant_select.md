# Icarus warning on a part select in always_comb

`iverilog -g2012 -Wall` printed "sorry: constant selects in always_* processes are not fully supported" for `sum[6:0]` inside the saturating `always_comb` of trim_ctrl. The process became sensitive to every bit of `sum`, which is harmless here, but the warning would hide real ones in the build log.

We wrote the saturation as a continuous assignment with a conditional operator, and `make rtl` is now silent.
