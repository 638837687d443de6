# Trim DAC design failures

Failures met while sizing `dac`, with the bench that showed each one. The block benches are `benches/blocks/dac_dc.sp` and `benches/blocks/dac_ac.sp`.

## pb generator above the supply

A diode-connected pfet_01v8 of W=4 L=8 at 10 uA needs V_SG of 1.83 V at tt, so pb sits at the floor at every corner and no unit is biased. We made the pb diode 20 copies of the unit (W=4 L=12.8) at 10 uA. That gives V_SG of 1.24 V at tt and pb of 0.29 V at ss_cold, and sets 0.5 uA a unit by ratio.

## pc generator stack does not fit

A diode-connected pfet_01v8_lvt W=1 L=1 under a diode-connected pfet_01v8 needs 2.3 V at tt even with the pfet_01v8 at the unit density, so pc is pinned at the floor. We use one diode-connected pfet_01v8_lvt W=0.5 L=1 at 10 uA. It runs at 20 times the density of the bit cascodes, so the unit drains sit 0.47 to 0.64 V below vdd over the corners. pc reads 0.24 V at ss_cold and 0.85 V at ff_hot.

## Unit matching

Units of W=2.5 L=8 (20 um2) gave sigma(I)/I of 1.2 to 1.35% in 40 samples at ss_cold. We moved to W=4 L=12.8 (51 um2) at the same W/L, which reads 0.85%. A half unit at L=25.6 fell outside the model's length bins and voided the run.

## Half unit at 0.61 LSB

A half-width unit (W=2 L=12.8) gave 0.61 LSB because of its narrow-width shift. The half unit is now two full units in series, which gives 0.48 LSB at every corner.

## Steering switches starving the cascodes

With minimum bit switches and a W=1 sign switch, the bus rose to 0.54 V at ss_cold with the inputs at 0.45 V. The bit switches then had only about 0.15 V of overdrive and the bit 4 cascode was left with 0.08 V. Widening the bit switches alone was not enough, because one mismatch sample in 40 left bit 3 with 0.05 V across its cascode. We now double the bit switch width from bit 2 up (0.5 to 4 um) and use nfet_01v8_lvt for the sign pair. The sign switch is off with its gate at least 0.3 V below both ends, so the low threshold adds no leakage. The smallest cascode V_SD in 40 samples at ss_cold is now 0.56 V.

## Denser cascodes pulled pc below ground

Cascodes at 4 uA/sq to save drain capacitance needed pc below 0 V at both ss corners and saved only 6 fF at the input. We went back to 1 uA/sq with L=0.5 for bits 1 to 5.

## AC current read from the wrong plot

With `.op` and `.ac` both in the deck, `run` left the operating-point plot current, and `alter` of `acmag` seemed to have no effect. `dac_ac.sp` has `.ac` alone and reads the supply through `.csparam`.
