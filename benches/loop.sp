sylrx loop: TIA local loop broken at both M1 gates
.include $ROOT/spice/la.spice
.include $ROOT/benches/photodiode.inc

* 20 uA into ibias from a source with a 1 Mohm shunt
iref vdd ibias dc 20u
rref vdd ibias 1meg

vdd vdd 0 {vdd}
iph vdd pd dc 0

* RX_CORE WITH THE M1 GATES BROKEN
xbias ibias nb pb pc vg3 nbg vdd 0 bias
xactive ina outa aa ba ga nb vg3 vdd 0 tia_half
xreplica inr outr ar br gr nb vg3 vdd 0 tia_half
xpair ba br aa ar nb vdd 0 tia_xpair
xdac ina inr 0 0 0 0 0 0 0 0 pb pc vdd 0 dac
xcrep inr vdd sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4 m=4
xla outa outr lap lan nbg vdd 0 la
xbuf lap lan bufp bufn nbg vdd 0 cml_buf
xconv bufp bufn dout nbg vdd 0 cml2cmos
cdout dout 0 10f

* Each gate follows its own b at DC through lbreak and takes the test signal through cbreak
lbreaka ba ga 1e6
lbreakr br gr 1e6
cbreaka ta ga 1
cbreakr tr gr 1
vta ta 0 dc 0 ac 0.5
vtr tr 0 dc 0 ac 0.5 180

* b keeps its M1 gate load: a copy of M1 (keep its size equal to tia_half's) whose source is
* held at its own half's input level
xloada vdd ba sa 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xloadr vdd br sr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vsa sa 0 0.35
vsr sr 0 0.35

.ac dec 40 1e5 2e10

.include $ROOT/benches/loop_margin.inc
.end
