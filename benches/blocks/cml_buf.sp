cml_buf gain, bandwidth and common mode, loaded by cml2cmos
.include $ROOT/benches/reference.inc

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vdut vdd vdd_dut 0
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference
xbias ibias nb pb pc vg3 nbg vdd 0 bias

* SOURCE
* The buffer sees the last LA stage, 750 ohm each side at a common mode 0.2 V below vdd.
vcm cm 0 {vdd-0.2}
vdp sp cm dc 0 ac 0.5
vdn sn cm dc 0 ac -0.5
rsp sp inp 750
rsn sn inn 750

* DEVICE AND LOAD
xdut inp inn outp outn nbg vdd_dut 0 cml_buf
xload outp outn dout nbg vdd 0 cml2cmos

.op
.ac dec 40 1e6 500e9

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) i(vdut)
run

let vin_cm = (op1.v(inp) + op1.v(inn)) / 2
let vout_cm = (op1.v(outp) + op1.v(outn)) / 2
let idd = op1.i(vdut) * 1e3
echo "buf_in_cm_v = $&vin_cm"
echo "buf_out_cm_v = $&vout_cm"
echo "buf_idd_ma = $&idd"
let headroom = op1.v(vdd) - vout_cm
echo "buf_out_cm_below_vdd_v = $&headroom"

setplot ac1
let gdb = vdb(outp, outn) - vdb(inp, inn)
meas ac buf_gain_db find gdb at=1e6
* Loss at 5 GHz, well above the chain's bandwidth. The buffer's own -3 dB point lies beyond the
* models' range, and at low gain the response has no -3 dB point at all.
let gn = gdb - buf_gain_db
meas ac buf_loss_5ghz_db find gn at=5e9
let gain = 10^(buf_gain_db / 20)
echo "buf_gain = $&gain"

.endc
.end
