# Bias reference from a source below vdd

The benches fed ibias from an ideal 20 uA source with a 1 Mohm shunt to vdd. Such a source has no compliance limit, and the bias cell needed that. Its input was a pfet_01v8_lvt common-gate stage (MI, eight units of the diode MR) with ibias on its source and its drain into the DAC reference diode MND. MND's copy M20 fed MR, and MR set MI's gate (pgate). That loop has a stable state with no current: pgate rests at vdd, and MI conducts only once the pin rises a threshold above vdd. Nothing started it, because the start-up devices reach only the constant-gm cell.

The `reference_start` bench feeds ibias from a PMOS mirror on vdd (pfet_01v8_lvt W=8 L=2 on both sides, its input ramped with the supply). It starts the extracted macro from a 200 ns ramp with a 1 us brown-out, from a 50 us ramp, and from the reference's zero-current state at full supply. After each start it compares nb, pb, pc, vg3 and nbg with their operating point and decodes one PRBS7 period at 30 uA pp with the code +30 on the DAC pins. On the old cell it found 189, 159 and 189 bit errors of 381 at tt, ss_cold and ff_cold. The pin stayed at vdd, nb sat at 0.38 V against 1.03 V, and the mirror delivered no current. At an operating point with the same mirror, the old pin sat 150 to 236 mV below vdd, which left the mirror in triode at 11.3 to 12.3 uA.

## Fix

ibias now enters MND directly, and MI is gone. MND is a diode, so the reference chain (MND, M20, MR, M21, M1, and M17 for the DAC) has no loop that can rest without current, and whatever source drives the pin starts it. The pin sits at MND's V_GS, 0.54 V (ff_hot) to 0.66 V (ss_cold), which leaves 0.96 to 1.44 V for the source. The bench's mirror then delivers 19.94 uA at ss_cold and 20.48 uA at ff_hot. Every bench now takes its reference from the same mirror (`benches/reference.inc`), because a 1 Mohm shunt to vdd would add about 1 uA at this pin voltage.

In the layout, MI's eight units left the pgate row, and ibias runs on metal 3 from the reference row's diode straps to the cell's right edge, 2 um higher than before. The channel's ibias line follows it.

## Results

`reference_start` meets all three of its rows at every corner: no bit errors, the bias lines within 0.9 mV (ss_cold) to 10.4 mV (ff_hot) of their operating point, and 19.94 to 20.48 uA delivered. The three starts settle to the same printed digits. At tt the other benches read the same as before to the printed digit, because the mirror delivers 20.19 uA, as the old source with its shunt did. Only the supply power moved (8.61 against 8.58 mW), because it now includes the mirror's diode branch. The mismatch samples of trim_dc, trim_drift and the model are new draws, because the bias cell is expanded first in the macro and has fewer devices, so every later device takes another random number. Their figures moved with the draw (trim_dc's spread 3.7 against 3.9 uA sigma, trim_drift's worst 1.06 against 1.50 uA).

The shunt had hidden part of the DAC's error at ss_cold, where M17 copies MND with 0.29 V of V_DS against MND's 0.66 V. The threshold at thr_code +30 now reads 14.55 uA there, inside its 14.5 to 15.5 uA row by 0.05 uA, against 14.71 uA with the shunt's extra 0.7 %. It reads 15.17 uA at ff_hot.
