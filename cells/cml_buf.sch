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
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=R1 W=1 L=1.14 model=res_high_po spiceprefix=X mult=3}
N 200 -330 200 -350 {lab=vdd}
C {devices/lab_pin.sym} 200 -350 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 200 -270 200 -250 {lab=top}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l4 sig_type=std_logic lab=top}
N 180 -300 140 -300 {lab=vss}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
T {three units in parallel. The shared drop sets the output common mode at least 0.2 V below vdd and leaves the gain alone} 270 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R2 W=1 L=1.14 model=res_high_po spiceprefix=X mult=6}
N 0 -30 0 -50 {lab=top}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l10 sig_type=std_logic lab=top}
N 0 30 0 50 {lab=outn}
C {devices/lab_pin.sym} 0 50 0 1 {name=l12 sig_type=std_logic lab=outn}
N -20 0 -60 0 {lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {six LA load units in parallel, 125 ohm, for a gain of 0.9} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=1 L=1.14 model=res_high_po spiceprefix=X mult=6}
N 400 -30 400 -50 {lab=top}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l18 sig_type=std_logic lab=top}
N 400 30 400 50 {lab=outp}
C {devices/lab_pin.sym} 400 50 0 1 {name=l20 sig_type=std_logic lab=outp}
N 380 0 340 0 {lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 270 60 270 {lab=outn}
C {devices/lab_pin.sym} 60 270 0 1 {name=l25 sig_type=std_logic lab=outn}
N -20 300 -60 300 {lab=inp}
C {devices/lab_pin.sym} -60 300 0 0 {name=l27 sig_type=std_logic lab=inp}
N 20 330 60 330 {lab=tail}
C {devices/lab_pin.sym} 60 330 0 1 {name=l29 sig_type=std_logic lab=tail}
N 20 300 60 300 {lab=vss}
C {devices/lab_pin.sym} 60 300 0 1 {name=l31 sig_type=std_logic lab=vss}
T {same current density as the LA pair} 70 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 420 270 460 270 {lab=outp}
C {devices/lab_pin.sym} 460 270 0 1 {name=l35 sig_type=std_logic lab=outp}
N 380 300 340 300 {lab=inn}
C {devices/lab_pin.sym} 340 300 0 0 {name=l37 sig_type=std_logic lab=inn}
N 420 330 460 330 {lab=tail}
C {devices/lab_pin.sym} 460 330 0 1 {name=l39 sig_type=std_logic lab=tail}
N 420 300 460 300 {lab=vss}
C {devices/lab_pin.sym} 460 300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M3 L=0.5 W=180 nf=18 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 570 260 570 {lab=tail}
C {devices/lab_pin.sym} 260 570 0 1 {name=l44 sig_type=std_logic lab=tail}
N 180 600 140 600 {lab=nb}
C {devices/lab_pin.sym} 140 600 0 0 {name=l46 sig_type=std_logic lab=nb}
N 220 630 260 630 {lab=vss}
C {devices/lab_pin.sym} 260 630 0 1 {name=l48 sig_type=std_logic lab=vss}
N 220 600 260 600 {lab=vss}
C {devices/lab_pin.sym} 260 600 0 1 {name=l50 sig_type=std_logic lab=vss}
T {36 times the nbg diode, 0.9 mA at tt} 270 560 0 0 0.2 0.2 {}
