# DAC step in the whole receiver

The DAC's unit carried 0.435 uA at ss_cold, 0.466 uA at tt and 0.496 uA at ff_hot, so the default thr_code of +30 set 13.2 to 14.4 uA instead of 15 uA. An operating point of bias with the DAC showed two causes.

- The pb sink (M17, W=3 L=2.5) copied the W=6 L=2.5 reference diode at 84 to 94% of the intended half, because W=3 falls in another model bin than W=6, and at ss_cold its drain sat at 0.30 V against the diode's 0.84 V.
- The reference pin sat at the nb diode's V_GS, about 0.9 V, so the bench's 1 Mohm source shunt to vdd added 0.7 to 1.1 uA to the 20 uA.

We rebuilt the reference. A pfet_01v8_lvt common-gate input (MI, eight units of the diode MR) held the pin 0.15 to 0.23 V below vdd, so the shunt added only about 1%. That input could not start from a source below vdd and was removed again (`reference_start.md`). Its drain fed a new DAC reference diode MND (W=40 L=8, four units) that runs at about 1 uA/sq, and M17 is four of the same units, so it copies MND within 2% down to 0.29 V of V_DS. The pb diode is now 40 DAC units at 20 uA. MR takes its 20 uA from a copy of MND, and M21 feeds the nb diode from MR. The threshold bench then read 14.73 uA at ss_cold, 15.01 uA at tt and 15.06 uA at ff_hot for code +30.
