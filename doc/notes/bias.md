# Bias cell design failures

## pb and pc generators with no headroom

A diode-connected pfet_01v8 W=4 L=8 at 10 uA needs about 1.8 V of V_SG, so pb read 0.05 to 0.25 V and the branch carried only 3.8 to 9.0 uA in `benches/blocks/bias_op.sp`. The pc stack under a second such diode carried 0.001 to 2 uA and pc sat at 0 V. We now use the DAC's own replica sizes: the pb diode is 20 DAC units (W=4 L=12.8) and pc is one diode-connected pfet_01v8_lvt W=0.5 L=1, both at 10 uA from nb. pb reads 0.30 V and pc 0.29 V at ss_cold.

## Supply ramps could not see the start-up circuit

With the start-up pull-down (M11) cut off, the 1 us and 100 us ramps in `benches/blocks/bias_startup.sp` still brought the core to its operating point, because the ramp itself kicks it. We added a copy that starts from the zero-current state at full supply (.ic on ncore, pcore and nbg). Without M11 that copy stays at zero (2e-8 of the operating current at ss_cold). With M11 it reaches 90% of the LA current within 13 ns at every corner.
