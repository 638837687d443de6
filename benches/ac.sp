sylrx ac: photocurrent to the CML buffer output, loaded by cml2cmos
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

.ac dec 50 1e5 1e10

.control
save v(xdut.bufp) v(xdut.bufn)
run
let zt = db(v(xdut.bufp) - v(xdut.bufn))
meas ac zt_dbohm find zt at=1e6
let rel = zt - zt_dbohm
meas ac f3db when rel=-3 fall=1
meas ac zt_max max zt from=1e6 to=1e10
let bw_mhz = f3db / 1e6
let peaking_db = zt_max - zt_dbohm
if peaking_db < 0
  let peaking_db = 0
end
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
