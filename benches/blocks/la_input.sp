la_input gain and bandwidth from the TIA's output resistance, loaded by la_stage
.include $ROOT/benches/reference.inc

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vdut vdd vdd_dut 0
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference
xbias ibias nb pb pc vg3 nbg vdd 0 bias

* SOURCE
* The TIA outputs, R_D1 of about 1.2 kohm each at a common mode 0.45 V below vdd. With the input
* MIM pair they set the TIA's output pole, so the figures include it.
vcm cm 0 {vdd-0.45}
vdp sp cm dc 0 ac 0.5
vdn sn cm dc 0 ac -0.5
rsp sp inp 1.2k
rsn sn inn 1.2k

* DEVICE AND LOAD
xdut inp inn outp outn nbg vdd_dut 0 la_input
xload outp outn loadp loadn nbg vdd 0 la_stage

.op
.ac dec 40 1e6 20e9

.control
save v(vdd) v(sp) v(sn) v(outp) v(outn) i(vdut)
run

let vout_cm = (op1.v(outp) + op1.v(outn)) / 2
let idd = op1.i(vdut) * 1e3
echo "input_out_cm_v = $&vout_cm"
echo "input_idd_ma = $&idd"

setplot ac1
let gdb = vdb(outp, outn) - vdb(sp, sn)
meas ac input_gain_db find gdb at=1e6
let gn = gdb - input_gain_db
meas ac input_f3_hz when gn=-3 fall=1
let gain = 10^(input_gain_db / 20)
let bw = input_f3_hz / 1e9
echo "input_gain = $&gain"
echo "input_bw_ghz = $&bw"
.endc
.end
