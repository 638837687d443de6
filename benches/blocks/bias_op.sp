bias cell operating point and branch currents
.include $ROOT/benches/reference.inc

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vcell vdd vdd_cell 0
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference

* CELL
xbias ibias nb pb pc vg3 nbg vdd_cell 0 bias

* TAIL LOADS
* One sink of each kind on nbg, each held at a drain voltage of 0.4 V.
vla dla 0 0.4
vbuf dbuf 0 0.4
vc2c dc2c 0 0.4
xla dla nbg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad=1.74 as=1.74 pd=32 ps=32
xbuf dbuf nbg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=180 nf=18 ad=2.9 as=2.9 pd=54 ps=54
xc2c dc2c nbg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad=1.74 as=1.74 pd=32 ps=32

.op

.control
save all @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbias.xm7.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm8.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xm11.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm15.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm16.msky130_fd_pr__pfet_01v8[id] @m.xbias.xm18.msky130_fd_pr__pfet_01v8_lvt[id]
run

let i_nb = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_core = @m.xbias.xm5.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let i_nbg = @m.xbias.xm7.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_startup = abs(@m.xbias.xm8.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_kick = @m.xbias.xm11.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_vg3 = @m.xbias.xm15.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_pb = abs(@m.xbias.xm16.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_pc = abs(@m.xbias.xm18.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let i_cell = i(vcell) * 1e6
let i_la = -i(vla) * 1e3
let i_buf = -i(vbuf) * 1e3
let i_c2c = -i(vc2c) * 1e3
let v_nb = v(nb)
let v_nbg = v(nbg)
let v_vg3 = v(vg3)
let v_pb = v(pb)
let v_pc = v(pc)
let v_kick = v(xbias.kick)
echo "bias_nb_ua = $&i_nb"
echo "bias_core_ua = $&i_core"
echo "bias_nbg_ua = $&i_nbg"
echo "bias_startup_ua = $&i_startup"
echo "bias_kick_ua = $&i_kick"
echo "bias_vg3_ua = $&i_vg3"
echo "bias_pb_ua = $&i_pb"
echo "bias_pc_ua = $&i_pc"
echo "bias_cell_idd_ua = $&i_cell"
echo "bias_la_tail_ma = $&i_la"
echo "bias_buf_tail_ma = $&i_buf"
echo "bias_c2c_tail_ma = $&i_c2c"
echo "bias_nb_v = $&v_nb"
echo "bias_nbg_v = $&v_nbg"
echo "bias_vg3_v = $&v_vg3"
echo "bias_pb_v = $&v_pb"
echo "bias_pc_v = $&v_pc"
echo "bias_kick_v = $&v_kick"
.endc
.end
