sylrx loop: TIA local loop by double injection at both M1 gates
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc

* 20 uA into ibias from a PMOS mirror on vdd
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference

vdd vdd 0 {vdd}
iph vdd pd dc 0

* CORE, ITS BIAS AND THE FIRST LA STAGE
xbias ibias nb pb pc vg3 nbg vdd 0 bias
xcore ina inr outa outr ba br ga gr 0 0 0 0 0 0 0 0 nb pb pc vg3 vdd 0 rx_core
xla1 outa outr lap lan nbg vdd 0 la_input

* BREAKS
* Each M1 gate pin joins its b pin through a 0 V source, so b keeps the gate's load
vbreaka ga ba dc 0 ac 0
vbreakr gr br dc 0 ac 0
iinja 0 ba dc 0 ac 0
iinjr 0 br dc 0 ac 0

.ac dec 40 1e5 2e10

.include $ROOT/benches/loop_margin.inc
.end
