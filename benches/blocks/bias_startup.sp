bias cell start-up on supply ramps of 1 us and slow_ramp, with the LA, cml_buf and cml2cmos tails on nbg

.include $ROOT/spice/la.spice
.include $ROOT/benches/reference.inc

* The slow ramp is 100 us in the block runs; the bias configuration's row sets a shorter one
.param slow_ramp=100u
.csparam slow_ramp={slow_ramp}

* Every copy has its own bias cell, reference and blocks. The reference current ramps with its supply.
* The ref copy starts from its operating point at full supply and gives the values to compare with.

* REF COPY
vref vdd_ref 0 dc {vdd}
iref_ref in_ref 0 dc 20u
xref_ref ibias_ref in_ref vdd_ref reference
xbias_ref ibias_ref nb_ref pb_ref pc_ref vg3_ref nbg_ref vdd_ref 0 bias
rtop_ref vdd_ref cm_ref 4.5k
rbot_ref cm_ref 0 13.5k
vm_ref vdd_ref vla_ref 0
xla_ref cm_ref cm_ref lap_ref lan_ref nbg_ref vla_ref 0 la
xbuf_ref lap_ref lan_ref bp_ref bn_ref nbg_ref vdd_ref 0 cml_buf
xc2c_ref bp_ref bn_ref dout_ref nbg_ref vdd_ref 0 cml2cmos

* FAST COPY
vfast vdd_fast 0 pwl(0 0 1u {vdd})
iref_fast in_fast 0 pwl(0 0 1u 20u)
xref_fast ibias_fast in_fast vdd_fast reference
xbias_fast ibias_fast nb_fast pb_fast pc_fast vg3_fast nbg_fast vdd_fast 0 bias
rtop_fast vdd_fast cm_fast 4.5k
rbot_fast cm_fast 0 13.5k
vm_fast vdd_fast vla_fast 0
xla_fast cm_fast cm_fast lap_fast lan_fast nbg_fast vla_fast 0 la
xbuf_fast lap_fast lan_fast bp_fast bn_fast nbg_fast vdd_fast 0 cml_buf
xc2c_fast bp_fast bn_fast dout_fast nbg_fast vdd_fast 0 cml2cmos

* SLOW COPY
vslow vdd_slow 0 pwl(0 0 {slow_ramp} {vdd})
iref_slow in_slow 0 pwl(0 0 {slow_ramp} 20u)
xref_slow ibias_slow in_slow vdd_slow reference
xbias_slow ibias_slow nb_slow pb_slow pc_slow vg3_slow nbg_slow vdd_slow 0 bias
rtop_slow vdd_slow cm_slow 4.5k
rbot_slow cm_slow 0 13.5k
vm_slow vdd_slow vla_slow 0
xla_slow cm_slow cm_slow lap_slow lan_slow nbg_slow vla_slow 0 la
xbuf_slow lap_slow lan_slow bp_slow bn_slow nbg_slow vdd_slow 0 cml_buf
xc2c_slow bp_slow bn_slow dout_slow nbg_slow vdd_slow 0 cml2cmos

* ZERO-CURRENT COPY
* Full supply, but the core starts from its zero-current state, held by .ic at the operating point.
vzero vdd_zero 0 dc {vdd}
iref_zero in_zero 0 dc 20u
xref_zero ibias_zero in_zero vdd_zero reference
xbias_zero ibias_zero nb_zero pb_zero pc_zero vg3_zero nbg_zero vdd_zero 0 bias
rtop_zero vdd_zero cm_zero 4.5k
rbot_zero cm_zero 0 13.5k
vm_zero vdd_zero vla_zero 0
xla_zero cm_zero cm_zero lap_zero lan_zero nbg_zero vla_zero 0 la
xbuf_zero lap_zero lan_zero bp_zero bn_zero nbg_zero vdd_zero 0 cml_buf
xc2c_zero bp_zero bn_zero dout_zero nbg_zero vdd_zero 0 cml2cmos
.ic v(xbias_zero.ncore)=0 v(xbias_zero.pcore)={vdd} v(nbg_zero)=0

.tran 10n {slow_ramp + 3u}

.control
save v(nbg_ref) v(nbg_fast) v(nbg_slow) i(vm_ref) i(vm_fast) i(vm_slow) v(xbias_fast.kick) v(xbias_slow.kick)
+ v(xbias_ref.rs0) v(xbias_fast.rs0) v(xbias_slow.rs0) i(vm_zero) v(xbias_zero.rs0)
run

* AFTER THE FAST RAMP
meas tran la_ref_a find i(vm_ref) at=3u
meas tran la_fast_a find i(vm_fast) at=3u
meas tran rs_ref_v find v(xbias_ref.rs0) at=3u
meas tran rs_fast_v find v(xbias_fast.rs0) at=3u
meas tran kick_fast_v find v(xbias_fast.kick) at=3u
let ratio_fast = la_fast_a / la_ref_a
let core_fast = rs_fast_v / rs_ref_v
let la_fast = la_fast_a * 1e3
echo "startup_1us_la_ma = $&la_fast"
echo "startup_1us_la_ratio = $&ratio_fast"
echo "startup_1us_core_ratio = $&core_fast"
echo "startup_1us_kick_v = $&kick_fast_v"

* AFTER THE SLOW RAMP
let ramp_us = slow_ramp * 1e6
echo "startup_slow_ramp_us = $&ramp_us"
let t_slow = slow_ramp + 2u
meas tran la_ref2_a find i(vm_ref) at=$&t_slow
meas tran la_slow_a find i(vm_slow) at=$&t_slow
meas tran rs_ref2_v find v(xbias_ref.rs0) at=$&t_slow
meas tran rs_slow_v find v(xbias_slow.rs0) at=$&t_slow
meas tran kick_slow_v find v(xbias_slow.kick) at=$&t_slow
let ratio_slow = la_slow_a / la_ref2_a
let core_slow = rs_slow_v / rs_ref2_v
let la_slow = la_slow_a * 1e3
let la_ref = la_ref2_a * 1e3
echo "startup_slow_la_ma = $&la_slow"
echo "startup_slow_la_ratio = $&ratio_slow"
echo "startup_slow_core_ratio = $&core_slow"
echo "startup_slow_kick_v = $&kick_slow_v"
echo "startup_ref_la_ma = $&la_ref"

* FROM ZERO CURRENT
meas tran la_zero_a find i(vm_zero) at=3u
let ratio_zero = la_zero_a / la_ref_a
echo "startup_zero_la_ratio = $&ratio_zero"
let la_target = 0.9 * la_ref_a
meas tran startup_zero_s when i(vm_zero)=$&la_target rise=1
let t_zero = startup_zero_s * 1e9
echo "startup_zero_ns = $&t_zero"
.endc
.end
