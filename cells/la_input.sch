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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=3 L=5.68 model=res_high_po spiceprefix=X mult=1}
N 0 -30 0 -50 {lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 0 30 0 50 {lab=outn}
C {devices/lab_pin.sym} 0 50 0 1 {name=l4 sig_type=std_logic lab=outn}
N -20 0 -60 0 {lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R_L about 750 ohm. The same unit makes R_S in the bias cell, so gm R_L tracks. 3 um wide and 17 um2, because the first stage's load mismatch is divided only by R_D1 at the input} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=3 L=5.68 model=res_high_po spiceprefix=X mult=1}
N 400 -30 400 -50 {lab=vdd}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 400 30 400 50 {lab=outp}
C {devices/lab_pin.sym} 400 50 0 1 {name=l12 sig_type=std_logic lab=outp}
N 380 0 340 0 {lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.3 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 270 60 270 {lab=outn}
C {devices/lab_pin.sym} 60 270 0 1 {name=l17 sig_type=std_logic lab=outn}
N -20 300 -60 300 {lab=inp}
C {devices/lab_pin.sym} -60 300 0 0 {name=l19 sig_type=std_logic lab=inp}
N 20 330 60 330 {lab=tail}
C {devices/lab_pin.sym} 60 330 0 1 {name=l21 sig_type=std_logic lab=tail}
N 20 300 60 300 {lab=vss}
C {devices/lab_pin.sym} 60 300 0 1 {name=l23 sig_type=std_logic lab=vss}
T {First stage only: four times the pair area of la_stage, because its offset reaches the input divided only by R_D1 and was the largest share of the spread. lvt, so the tail stays saturated at 0.95 V input} 70 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.3 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
N 1100 -30 1100 -50 {lab=inp}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l_C1t sig_type=std_logic lab=inp}
N 1100 30 1100 50 {lab=inn}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l_C1b sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
N 1300 -30 1300 -50 {lab=inn}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l_C2t sig_type=std_logic lab=inn}
N 1300 30 1300 50 {lab=inp}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l_C2b sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=C3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
N 1100 270 1100 250 {lab=outp}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l_C3t sig_type=std_logic lab=outp}
N 1100 330 1100 350 {lab=outn}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l_C3b sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
N 1300 270 1300 250 {lab=outn}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l_C4t sig_type=std_logic lab=outn}
N 1300 330 1300 350 {lab=outp}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l_C4b sig_type=std_logic lab=outp}
T {BAND SHAPING} 1100 -200 0 0 0.4 0.4 {}
T {C1 and C2 across the inputs set the TIA output pole with R_D1, and C3 and C4 across the outputs set the third pole with R_L. Both pairs are anti-parallel, so each node sees one top and one bottom plate. The poles follow the R and C corners. The sizes count the drawn wiring of the four nodes, about 10 fF each} 1100 -160 0 0 0.2 0.2 {}
