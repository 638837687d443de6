v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p_nb lab=nb}
C {devices/iopin.sym} -400 200 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=3 L=5.1 model=res_high_po spiceprefix=X mult=1}
N 0 -30 0 -50 {lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 0 30 0 50 {lab=outn}
C {devices/lab_pin.sym} 0 50 0 1 {name=l4 sig_type=std_logic lab=outn}
N -20 0 -60 0 {lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R_L about 690 ohm, a tenth shorter than the R_S unit of the bias cell, whose material and width it shares, so gm R_L still tracks. Short enough that the drawn stage keeps its pole at 2.1 GHz at ss_hot} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=3 L=5.1 model=res_high_po spiceprefix=X mult=1}
N 400 -30 400 -50 {lab=vdd}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 400 30 400 50 {lab=outp}
C {devices/lab_pin.sym} 400 50 0 1 {name=l12 sig_type=std_logic lab=outp}
N 380 0 340 0 {lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.2 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 270 60 270 {lab=outn}
C {devices/lab_pin.sym} 60 270 0 1 {name=l17 sig_type=std_logic lab=outn}
N -20 300 -60 300 {lab=inp}
C {devices/lab_pin.sym} -60 300 0 0 {name=l19 sig_type=std_logic lab=inp}
N 20 330 60 330 {lab=tail}
C {devices/lab_pin.sym} 60 330 0 1 {name=l21 sig_type=std_logic lab=tail}
N 20 300 60 300 {lab=vss}
C {devices/lab_pin.sym} 60 300 0 1 {name=l23 sig_type=std_logic lab=vss}
T {lvt at about the current density of the bias cell core. Low V_GS keeps the tail saturated at 0.95 V input. W=30 L=0.2 halves the offset of the second stage against W=20 L=0.15 and keeps the drawn stage's pole at 2.5 GHz (tt)} 70 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.2 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 420 270 460 270 {lab=outp}
C {devices/lab_pin.sym} 460 270 0 1 {name=l27 sig_type=std_logic lab=outp}
N 380 300 340 300 {lab=inn}
C {devices/lab_pin.sym} 340 300 0 0 {name=l29 sig_type=std_logic lab=inn}
N 420 330 460 330 {lab=tail}
C {devices/lab_pin.sym} 460 330 0 1 {name=l31 sig_type=std_logic lab=tail}
N 420 300 460 300 {lab=vss}
C {devices/lab_pin.sym} 460 300 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M3 L=0.5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 570 260 570 {lab=tail}
C {devices/lab_pin.sym} 260 570 0 1 {name=l36 sig_type=std_logic lab=tail}
N 180 600 140 600 {lab=nb}
C {devices/lab_pin.sym} 140 600 0 0 {name=l38 sig_type=std_logic lab=nb}
N 220 630 260 630 {lab=vss}
C {devices/lab_pin.sym} 260 630 0 1 {name=l40 sig_type=std_logic lab=vss}
N 220 600 260 600 {lab=vss}
C {devices/lab_pin.sym} 260 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {20 times the nbg diode, 0.5 mA at tt. Wide for a low V_DSAT} 270 560 0 0 0.2 0.2 {}
