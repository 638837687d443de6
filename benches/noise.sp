sylrx noise: output noise of the linear chain over its 1 MHz transimpedance
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc

* 20 uA into ibias from a PMOS mirror on vdd
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference

vdd vdd 0 {vdd}
xdut ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd 0 rx_channel
cdout dout 0 10f

* Threshold code +30 (15 uA) against 15 uA of light, so the chain sits at its decision point
iph vdd pd dc 15u ac 1
vsign sign 0 0
vm5 m5 0 0
vm4 m4 0 {vdd}
vm3 m3 0 {vdd}
vm2 m2 0 {vdd}
vm1 m1 0 {vdd}
vm0 m0 0 0
vhalf half 0 0

.control
ac dec 10 1e5 1e7
let zt = db(v(xdut.bufp) - v(xdut.bufn))
meas ac zt_dbohm find zt at=1e6
set zt_dbohm = "$&zt_dbohm"
noise v(xdut.bufp,xdut.bufn) iph dec 20 1e3 350e6
print onoise_total
let in_rms_ua = onoise_total / 10^($zt_dbohm / 20) * 1e6
let onoise_mv = onoise_total * 1e3
echo "onoise_mv = $&onoise_mv"
echo "in_rms_ua = $&in_rms_ua"
.endc
.end
