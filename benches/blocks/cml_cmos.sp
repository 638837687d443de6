cml2cmos duty cycle and delay at 500 Mb/s behind cml_buf
.include $ROOT/benches/reference.inc

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference
xbias ibias nb pb pc vg3 nbg vdd 0 bias

* SOURCES
* A 1010 pattern at 500 Mb/s with 100 ps edges drives each cml_buf through 750 ohm, the LA output
* resistance. The amplitudes are set for 50 mV and 200 mV peak-to-peak differential at cml2cmos.
vcm cm 0 {vdd-0.2}
vsp1 sp1 cm pulse(-14.5m 14.5m 1n 100p 100p 1.9n 4n)
vsn1 sn1 cm pulse(14.5m -14.5m 1n 100p 100p 1.9n 4n)
vsp2 sp2 cm pulse(-65m 65m 1n 100p 100p 1.9n 4n)
vsn2 sn2 cm pulse(65m -65m 1n 100p 100p 1.9n 4n)
rsp1 sp1 ap1 750
rsn1 sn1 an1 750
rsp2 sp2 ap2 750
rsn2 sn2 an2 750

* 50 MV CHAIN
vm1 vdd vdd1 0
xbuf1 ap1 an1 bp1 bn1 nbg vdd 0 cml_buf
xdut1 bp1 bn1 dout1 nbg vdd1 0 cml2cmos
cl1 dout1 0 10f
xlp1 dl1 dout1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 dl1 dout1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 200 MV CHAIN
vm2 vdd vdd2 0
xbuf2 ap2 an2 bp2 bn2 nbg vdd 0 cml_buf
xdut2 bp2 bn2 dout2 nbg vdd2 0 cml2cmos
cl2 dout2 0 10f
xlp2 dl2 dout2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 dl2 dout2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 5p 25n

.control
save v(vdd) v(bp1) v(bn1) v(bp2) v(bn2) v(dout1) v(dout2) i(vm1) i(vm2)
run

let half = v(vdd)[0] / 2
let d1 = v(bp1) - v(bn1)
let d2 = v(bp2) - v(bn2)

* INPUT SWING
meas tran in1_max max d1 from=13n to=25n
meas tran in1_min min d1 from=13n to=25n
meas tran in2_max max d2 from=13n to=25n
meas tran in2_min min d2 from=13n to=25n
let in1_pp = (in1_max - in1_min) * 1e3
let in2_pp = (in2_max - in2_min) * 1e3
echo "c2c_in_pp_50_mv = $&in1_pp"
echo "c2c_in_pp_200_mv = $&in2_pp"

* DELAY AND DUTY, 50 MV
meas tran xr1 when d1=0 rise=4
meas tran xf1 when d1=0 fall=4
meas tran or1 when v(dout1)=$&half rise=1 from=$&xr1
meas tran of1 when v(dout1)=$&half fall=1 from=$&xf1
* ngspice drops td when from is given, so the next edge is searched from a later start
let next1 = or1 + 100p
meas tran or1b when v(dout1)=$&half rise=1 from=$&next1
let tpr1 = (or1 - xr1) * 1e12
let tpf1 = (of1 - xf1) * 1e12
let period1 = or1b - or1
let high1 = of1 - or1
let duty1 = 100 * high1 / period1
echo "c2c_tpd_rise_50_ps = $&tpr1"
echo "c2c_tpd_fall_50_ps = $&tpf1"
echo "c2c_duty_50_pct = $&duty1"

* DELAY AND DUTY, 200 MV
meas tran xr2 when d2=0 rise=4
meas tran xf2 when d2=0 fall=4
meas tran or2 when v(dout2)=$&half rise=1 from=$&xr2
meas tran of2 when v(dout2)=$&half fall=1 from=$&xf2
* ngspice drops td when from is given, so the next edge is searched from a later start
let next2 = or2 + 100p
meas tran or2b when v(dout2)=$&half rise=1 from=$&next2
let tpr2 = (or2 - xr2) * 1e12
let tpf2 = (of2 - xf2) * 1e12
let period2 = or2b - or2
let high2 = of2 - or2
let duty2 = 100 * high2 / period2
echo "c2c_tpd_rise_200_ps = $&tpr2"
echo "c2c_tpd_fall_200_ps = $&tpf2"
echo "c2c_duty_200_pct = $&duty2"

* SUPPLY
meas tran c2c_idd_a avg i(vm1) from=9n to=25n
let idd = c2c_idd_a * 1e3
echo "c2c_idd_ma = $&idd"
.endc
.end
