* rx_core: both TIA halves, the cross-coupled pair, the trim DAC and the replica input capacitor
.subckt rx_core ina inr outa outr sign m5 m4 m3 m2 m1 m0 half nb pb pc vg3 vdd vss

* ACTIVE AND REPLICA HALVES
* M1's gate is a port of its own so that the loop bench can break it; here it closes on b
xactive ina outa aa ba ba nb vg3 vdd vss tia_half
xreplica inr outr ar br br nb vg3 vdd vss tia_half
xpair ba br aa ar nb vdd vss tia_xpair

* TRIM DAC
xdac ina inr sign m5 m4 m3 m2 m1 m0 half pb pc vdd vss dac

* REPLICA INPUT CAPACITANCE
* 2.15 pF stands for the photodiode and its pad; like the photodiode's cathode it returns to vdd
xcrep inr vdd sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4 mf=4 m=4

.ends rx_core
