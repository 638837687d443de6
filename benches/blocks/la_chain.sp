Three-stage la gain, bandwidth and common mode, loaded by cml_buf and cml2cmos

.include $ROOT/spice/la.spice
.include $ROOT/benches/reference.inc

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vdut vdd vdd_dut 0
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference
xbias ibias nb pb pc vg3 nbg vdd 0 bias

* SOURCE
* TIA outputs, about 1.2 kohm each, at a common mode 0.45 V below vdd.
vcm cm 0 {vdd-0.45}
vdp sp cm dc 0 ac 0.5
vdn sn cm dc 0 ac -0.5
rsp sp inp 1.2k
rsn sn inn 1.2k

* DEVICE AND LOAD
xdut inp inn outp outn nbg vdd_dut 0 la
xbuf outp outn bufp bufn nbg vdd 0 cml_buf
xc2c bufp bufn dout nbg vdd 0 cml2cmos

.op
.ac dec 40 1e6 20e9

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(bufp) v(bufn) i(vdut)
run

let vout_cm = (op1.v(outp) + op1.v(outn)) / 2
let vbuf_cm = (op1.v(bufp) + op1.v(bufn)) / 2
let idd = op1.i(vdut) * 1e3
echo "la_out_cm_v = $&vout_cm"
echo "la_idd_ma = $&idd"
echo "buf_out_cm_v = $&vbuf_cm"

setplot ac1
let gdb = vdb(outp, outn) - vdb(inp, inn)
meas ac la_gain_db find gdb at=1e6
let gn = gdb - la_gain_db
meas ac la_f3_hz when gn=-3 fall=1
let gain = 10^(la_gain_db / 20)
let bw = la_f3_hz / 1e9
echo "la_gain = $&gain"
echo "la_bw_ghz = $&bw"

let gbdb = vdb(bufp, bufn) - vdb(inp, inn)
meas ac la_buf_gain_db find gbdb at=1e6
let gbn = gbdb - la_buf_gain_db
meas ac la_buf_f3_hz when gbn=-3 fall=1
let bwb = la_buf_f3_hz / 1e9
echo "la_buf_bw_ghz = $&bwb"

* LOW INPUT COMMON MODE
alter vcm dc=0.95
run
setplot ac2
let g2db = vdb(outp, outn) - vdb(inp, inn)
meas ac la_gain_cm095_db find g2db at=1e6
let gn2 = g2db - la_gain_cm095_db
meas ac la_f3_cm095_hz when gn2=-3 fall=1
let gain2 = 10^(la_gain_cm095_db / 20)
echo "la_gain_cm095 = $&gain2"
.endc
.end
