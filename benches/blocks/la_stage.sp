la_stage gain, bandwidth and common mode, loaded by a second la_stage
.include $ROOT/benches/reference.inc

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vdut vdd vdd_dut 0
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference
xbias ibias nb pb pc vg3 nbg vdd 0 bias

* SOURCE
* A stage sees the one before it, 750 ohm each side at a common mode 0.2 V below vdd.
vcm cm 0 {vdd-0.2}
vdp sp cm dc 0 ac 0.5
vdn sn cm dc 0 ac -0.5
rsp sp inp 750
rsn sn inn 750

* DEVICE AND LOAD
xdut inp inn outp outn nbg vdd_dut 0 la_stage
xload outp outn loadp loadn nbg vdd 0 la_stage

.op
.ac dec 40 1e6 20e9

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) i(vdut)
run

let vin_cm = (op1.v(inp) + op1.v(inn)) / 2
let vout_cm = (op1.v(outp) + op1.v(outn)) / 2
let idd = op1.i(vdut) * 1e3
echo "stage_in_cm_v = $&vin_cm"
echo "stage_out_cm_v = $&vout_cm"
echo "stage_idd_ma = $&idd"

setplot ac1
let gdb = vdb(outp, outn) - vdb(inp, inn)
meas ac stage_gain_db find gdb at=1e6
let gn = gdb - stage_gain_db
meas ac stage_f3_hz when gn=-3 fall=1
let gain = 10^(stage_gain_db / 20)
let bw = stage_f3_hz / 1e9
echo "stage_gain = $&gain"
echo "stage_bw_ghz = $&bw"

* LOW INPUT COMMON MODE
alter vcm dc=0.95
run
let vout_cm2 = (op2.v(outp) + op2.v(outn)) / 2
let idd2 = op2.i(vdut) * 1e3
echo "stage_out_cm095_v = $&vout_cm2"
echo "stage_idd_cm095_ma = $&idd2"
setplot ac2
let g2db = vdb(outp, outn) - vdb(inp, inn)
meas ac stage_gain_cm095_db find g2db at=1e6
let gn2 = g2db - stage_gain_cm095_db
meas ac stage_f3_cm095_hz when gn2=-3 fall=1
let gain2 = 10^(stage_gain_cm095_db / 20)
let bw2 = stage_f3_cm095_hz / 1e9
echo "stage_gain_cm095 = $&gain2"
echo "stage_bw_cm095_ghz = $&bw2"
.endc
.end
