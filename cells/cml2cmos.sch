v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p_dout lab=dout}
C {devices/ipin.sym} -400 120 0 0 {name=p_nb lab=nb}
C {devices/iopin.sym} -400 160 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 -30 60 -30 {lab=vdd}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -20 0 -60 0 {lab=mir}
C {devices/lab_pin.sym} -60 0 0 0 {name=l4 sig_type=std_logic lab=mir}
N 20 30 60 30 {lab=mir}
C {devices/lab_pin.sym} 60 30 0 1 {name=l6 sig_type=std_logic lab=mir}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {lvt mirror keeps the pair out of triode with its input near vdd - 0.3 V} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 420 -30 460 -30 {lab=vdd}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 380 0 340 0 {lab=mir}
C {devices/lab_pin.sym} 340 0 0 0 {name=l14 sig_type=std_logic lab=mir}
N 420 30 460 30 {lab=amp}
C {devices/lab_pin.sym} 460 30 0 1 {name=l16 sig_type=std_logic lab=amp}
N 420 0 460 0 {lab=vdd}
C {devices/lab_pin.sym} 460 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 270 60 270 {lab=mir}
C {devices/lab_pin.sym} 60 270 0 1 {name=l21 sig_type=std_logic lab=mir}
N -20 300 -60 300 {lab=inn}
C {devices/lab_pin.sym} -60 300 0 0 {name=l23 sig_type=std_logic lab=inn}
N 20 330 60 330 {lab=tail}
C {devices/lab_pin.sym} 60 330 0 1 {name=l25 sig_type=std_logic lab=tail}
N 20 300 60 300 {lab=vss}
C {devices/lab_pin.sym} 60 300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M4 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 420 270 460 270 {lab=amp}
C {devices/lab_pin.sym} 460 270 0 1 {name=l30 sig_type=std_logic lab=amp}
N 380 300 340 300 {lab=inp}
C {devices/lab_pin.sym} 340 300 0 0 {name=l32 sig_type=std_logic lab=inp}
N 420 330 460 330 {lab=tail}
C {devices/lab_pin.sym} 460 330 0 1 {name=l34 sig_type=std_logic lab=tail}
N 420 300 460 300 {lab=vss}
C {devices/lab_pin.sym} 460 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {amp falls when inp rises} 470 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M5 L=0.5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 570 260 570 {lab=tail}
C {devices/lab_pin.sym} 260 570 0 1 {name=l40 sig_type=std_logic lab=tail}
N 180 600 140 600 {lab=nb}
C {devices/lab_pin.sym} 140 600 0 0 {name=l42 sig_type=std_logic lab=nb}
N 220 630 260 630 {lab=vss}
C {devices/lab_pin.sym} 260 630 0 1 {name=l44 sig_type=std_logic lab=vss}
N 220 600 260 600 {lab=vss}
C {devices/lab_pin.sym} 260 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {20 times the nbg diode, 0.5 mA at tt} 270 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M6 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 920 -30 960 -30 {lab=vdd}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 880 0 840 0 {lab=amp}
C {devices/lab_pin.sym} 840 0 0 0 {name=l52 sig_type=std_logic lab=amp}
N 920 30 960 30 {lab=cs}
C {devices/lab_pin.sym} 960 30 0 1 {name=l54 sig_type=std_logic lab=cs}
N 920 0 960 0 {lab=vdd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {copy of M1 at the M7 current density, so the trip point is the mirror level at every corner} 970 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M7 L=0.5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 270 960 270 {lab=cs}
C {devices/lab_pin.sym} 960 270 0 1 {name=l60 sig_type=std_logic lab=cs}
N 880 300 840 300 {lab=nb}
C {devices/lab_pin.sym} 840 300 0 0 {name=l62 sig_type=std_logic lab=nb}
N 920 330 960 330 {lab=vss}
C {devices/lab_pin.sym} 960 330 0 1 {name=l64 sig_type=std_logic lab=vss}
N 920 300 960 300 {lab=vss}
C {devices/lab_pin.sym} 960 300 0 1 {name=l66 sig_type=std_logic lab=vss}
T {4 times the nbg diode, 0.1 mA, the current M6 carries at the mirror level} 970 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1320 -30 1360 -30 {lab=vdd}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 1280 0 1240 0 {lab=cs}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l72 sig_type=std_logic lab=cs}
N 1320 30 1360 30 {lab=csb}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l74 sig_type=std_logic lab=csb}
N 1320 0 1360 0 {lab=vdd}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 270 1360 270 {lab=csb}
C {devices/lab_pin.sym} 1360 270 0 1 {name=l79 sig_type=std_logic lab=csb}
N 1280 300 1240 300 {lab=cs}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l81 sig_type=std_logic lab=cs}
N 1320 330 1360 330 {lab=vss}
C {devices/lab_pin.sym} 1360 330 0 1 {name=l83 sig_type=std_logic lab=vss}
N 1320 300 1360 300 {lab=vss}
C {devices/lab_pin.sym} 1360 300 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1720 -30 1760 -30 {lab=vdd}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 1680 0 1640 0 {lab=csb}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l90 sig_type=std_logic lab=csb}
N 1720 30 1760 30 {lab=dout}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l92 sig_type=std_logic lab=dout}
N 1720 0 1760 0 {lab=vdd}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 270 1760 270 {lab=dout}
C {devices/lab_pin.sym} 1760 270 0 1 {name=l97 sig_type=std_logic lab=dout}
N 1680 300 1640 300 {lab=csb}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l99 sig_type=std_logic lab=csb}
N 1720 330 1760 330 {lab=vss}
C {devices/lab_pin.sym} 1760 330 0 1 {name=l101 sig_type=std_logic lab=vss}
N 1720 300 1760 300 {lab=vss}
C {devices/lab_pin.sym} 1760 300 0 1 {name=l103 sig_type=std_logic lab=vss}
