* 20 UA REFERENCE
* ibias is fed from a PMOS mirror on the macro's own supply, so the pin can never rise above vdd.
* A bench drives the mirror's input with 20 uA to ground, ramped with the supply where the supply ramps.
.subckt reference out in vdd
xdiode in in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends reference
