* rx_channel: the analog macro, drawn as one cell; the trim logic drives sign, m5..m0 and half and reads dout
.include la.spice

.subckt rx_channel ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd vss
xbias ibias nb pb pc vg3 nbg vdd vss bias
xcore ina inr outa outr ba br ba br sign m5 m4 m3 m2 m1 m0 half nb pb pc vg3 vdd vss rx_core
xla outa outr lap lan nbg vdd vss la
xbuf lap lan bufp bufn nbg vdd vss cml_buf
xconv bufp bufn dout nbg vdd vss cml2cmos
.ends rx_channel
