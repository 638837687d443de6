v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p_ibias lab=ibias}
C {devices/opin.sym} -500 40 0 0 {name=p_nb lab=nb}
C {devices/opin.sym} -500 80 0 0 {name=p_pb lab=pb}
C {devices/opin.sym} -500 120 0 0 {name=p_pc lab=pc}
C {devices/opin.sym} -500 160 0 0 {name=p_vg3 lab=vg3}
C {devices/opin.sym} -500 200 0 0 {name=p_nbg lab=nbg}
C {devices/iopin.sym} -500 240 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -500 280 0 0 {name=p_vss lab=vss}
T {REFERENCE MIRROR} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=2.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 270 60 270 {lab=nb}
C {devices/lab_pin.sym} 60 270 0 1 {name=l11 sig_type=std_logic lab=nb}
N -20 300 -60 300 {lab=nb}
C {devices/lab_pin.sym} -60 300 0 0 {name=l13 sig_type=std_logic lab=nb}
N 20 330 60 330 {lab=vss}
C {devices/lab_pin.sym} 60 330 0 1 {name=l15 sig_type=std_logic lab=vss}
N 20 300 60 300 {lab=vss}
C {devices/lab_pin.sym} 60 300 0 1 {name=l17 sig_type=std_logic lab=vss}
T {20 uA reference, W=2 L=2.5 unit of the TIA sinks} 70 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MR L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 420 -130 460 -130 {lab=vdd}
C {devices/lab_pin.sym} 460 -130 0 1 {name=lr5 sig_type=std_logic lab=vdd}
N 380 -100 340 -100 {lab=pgate}
C {devices/lab_pin.sym} 340 -100 0 0 {name=lr6 sig_type=std_logic lab=pgate}
N 420 -70 460 -70 {lab=pgate}
C {devices/lab_pin.sym} 460 -70 0 1 {name=lr7 sig_type=std_logic lab=pgate}
N 420 -100 460 -100 {lab=vdd}
C {devices/lab_pin.sym} 460 -100 0 1 {name=lr8 sig_type=std_logic lab=vdd}
T {pgate diode: M20 carries the pin current into it and M21 copies it to nb, so no loop can rest without current} 470 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MND L=8 W=40 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 20 570 60 570 {lab=ibias}
C {devices/lab_pin.sym} 60 570 0 1 {name=lr9 sig_type=std_logic lab=ibias}
N -20 600 -60 600 {lab=ibias}
C {devices/lab_pin.sym} -60 600 0 0 {name=lr10 sig_type=std_logic lab=ibias}
N 20 630 60 630 {lab=vss}
C {devices/lab_pin.sym} 60 630 0 1 {name=lr11 sig_type=std_logic lab=vss}
N 20 600 60 600 {lab=vss}
C {devices/lab_pin.sym} 60 600 0 1 {name=lr12 sig_type=std_logic lab=vss}
T {ibias flows straight into this diode, which leaves the source about 1 V below vdd. L=8 and 1 uA/sq, so M17 copies it within 2% down to 0.29 V of V_DS at ss_cold} 70 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M20 L=8 W=40 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 420 570 460 570 {lab=pgate}
C {devices/lab_pin.sym} 460 570 0 1 {name=lr13 sig_type=std_logic lab=pgate}
N 380 600 340 600 {lab=ibias}
C {devices/lab_pin.sym} 340 600 0 0 {name=lr14 sig_type=std_logic lab=ibias}
N 420 630 460 630 {lab=vss}
C {devices/lab_pin.sym} 460 630 0 1 {name=lr15 sig_type=std_logic lab=vss}
N 420 600 460 600 {lab=vss}
C {devices/lab_pin.sym} 460 600 0 1 {name=lr16 sig_type=std_logic lab=vss}
T {20 uA for MR} 470 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M21 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 820 570 860 570 {lab=vdd}
C {devices/lab_pin.sym} 860 570 0 1 {name=lr17 sig_type=std_logic lab=vdd}
N 780 600 740 600 {lab=pgate}
C {devices/lab_pin.sym} 740 600 0 0 {name=lr18 sig_type=std_logic lab=pgate}
N 820 630 860 630 {lab=nb}
C {devices/lab_pin.sym} 860 630 0 1 {name=lr19 sig_type=std_logic lab=nb}
N 820 600 860 600 {lab=vdd}
C {devices/lab_pin.sym} 860 600 0 1 {name=lr20 sig_type=std_logic lab=vdd}
T {20 uA into the nb diode} 870 560 0 0 0.2 0.2 {}
T {CONSTANT GM CELL} 700 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 L=2 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 720 -30 760 -30 {lab=vdd}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 680 0 640 0 {lab=pcore}
C {devices/lab_pin.sym} 640 0 0 0 {name=l24 sig_type=std_logic lab=pcore}
N 720 30 760 30 {lab=ncore}
C {devices/lab_pin.sym} 760 30 0 1 {name=l26 sig_type=std_logic lab=ncore}
N 720 0 760 0 {lab=vdd}
C {devices/lab_pin.sym} 760 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {lvt, so that M6 keeps its V_DS at 1.62 V and -40 C} 770 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M3 L=2 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1120 -30 1160 -30 {lab=vdd}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 1080 0 1040 0 {lab=pcore}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l34 sig_type=std_logic lab=pcore}
N 1120 30 1160 30 {lab=pcore}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l36 sig_type=std_logic lab=pcore}
N 1120 0 1160 0 {lab=vdd}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=2 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -30 1560 -30 {lab=vdd}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1480 0 1440 0 {lab=pcore}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l43 sig_type=std_logic lab=pcore}
N 1520 30 1560 30 {lab=nbg}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l45 sig_type=std_logic lab=nbg}
N 1520 0 1560 0 {lab=vdd}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {output copy into the nbg diode} 1570 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 720 270 760 270 {lab=ncore}
C {devices/lab_pin.sym} 760 270 0 1 {name=l51 sig_type=std_logic lab=ncore}
N 680 300 640 300 {lab=ncore}
C {devices/lab_pin.sym} 640 300 0 0 {name=l53 sig_type=std_logic lab=ncore}
N 720 330 760 330 {lab=vss}
C {devices/lab_pin.sym} 760 330 0 1 {name=l55 sig_type=std_logic lab=vss}
N 720 300 760 300 {lab=vss}
C {devices/lab_pin.sym} 760 300 0 1 {name=l57 sig_type=std_logic lab=vss}
T {same device and current density as the LA pair, so gm tracks} 770 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1120 270 1160 270 {lab=pcore}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l61 sig_type=std_logic lab=pcore}
N 1080 300 1040 300 {lab=ncore}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l63 sig_type=std_logic lab=ncore}
N 1120 330 1160 330 {lab=rs0}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l65 sig_type=std_logic lab=rs0}
N 1120 300 1160 300 {lab=vss}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l67 sig_type=std_logic lab=vss}
T {K = 4} 1170 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 600 0 0 {name=R2 W=3 L=5.68 model=res_high_po spiceprefix=X mult=1}
N 1100 570 1100 550 {lab=rs0}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l71 sig_type=std_logic lab=rs0}
N 1100 630 1100 650 {lab=rs1}
C {devices/lab_pin.sym} 1100 650 0 1 {name=l73 sig_type=std_logic lab=rs1}
N 1080 600 1040 600 {lab=vss}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l75 sig_type=std_logic lab=vss}
T {R_S is 5 units of the LA load resistor} 1170 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 600 0 0 {name=R3 W=3 L=5.68 model=res_high_po spiceprefix=X mult=1}
N 1250 570 1250 550 {lab=rs1}
C {devices/lab_pin.sym} 1250 550 0 1 {name=l79 sig_type=std_logic lab=rs1}
N 1250 630 1250 650 {lab=rs2}
C {devices/lab_pin.sym} 1250 650 0 1 {name=l81 sig_type=std_logic lab=rs2}
N 1230 600 1190 600 {lab=vss}
C {devices/lab_pin.sym} 1190 600 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R4 W=3 L=5.68 model=res_high_po spiceprefix=X mult=1}
N 1400 570 1400 550 {lab=rs2}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l86 sig_type=std_logic lab=rs2}
N 1400 630 1400 650 {lab=rs3}
C {devices/lab_pin.sym} 1400 650 0 1 {name=l88 sig_type=std_logic lab=rs3}
N 1380 600 1340 600 {lab=vss}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 600 0 0 {name=R5 W=3 L=5.68 model=res_high_po spiceprefix=X mult=1}
N 1550 570 1550 550 {lab=rs3}
C {devices/lab_pin.sym} 1550 550 0 1 {name=l93 sig_type=std_logic lab=rs3}
N 1550 630 1550 650 {lab=rs4}
C {devices/lab_pin.sym} 1550 650 0 1 {name=l95 sig_type=std_logic lab=rs4}
N 1530 600 1490 600 {lab=vss}
C {devices/lab_pin.sym} 1490 600 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 600 0 0 {name=R6 W=3 L=5.68 model=res_high_po spiceprefix=X mult=1}
N 1700 570 1700 550 {lab=rs4}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l100 sig_type=std_logic lab=rs4}
N 1700 630 1700 650 {lab=vss}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l102 sig_type=std_logic lab=vss}
N 1680 600 1640 600 {lab=vss}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M7 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 270 1560 270 {lab=nbg}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l107 sig_type=std_logic lab=nbg}
N 1480 300 1440 300 {lab=nbg}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l109 sig_type=std_logic lab=nbg}
N 1520 330 1560 330 {lab=vss}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l111 sig_type=std_logic lab=vss}
N 1520 300 1560 300 {lab=vss}
C {devices/lab_pin.sym} 1560 300 0 1 {name=l113 sig_type=std_logic lab=vss}
T {L=0.5 diode that the LA, CML and cml2cmos tails copy} 1570 260 0 0 0.2 0.2 {}
T {START-UP} 2100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M8 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 -30 2160 -30 {lab=vdd}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l118 sig_type=std_logic lab=vdd}
N 2080 0 2040 0 {lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l120 sig_type=std_logic lab=vss}
N 2120 30 2160 30 {lab=kick1}
C {devices/lab_pin.sym} 2160 30 0 1 {name=l122 sig_type=std_logic lab=kick1}
N 2120 0 2160 0 {lab=vdd}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {two long pull-ups keep the idle current below 1 uA} 2170 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M9 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 270 2160 270 {lab=kick1}
C {devices/lab_pin.sym} 2160 270 0 1 {name=l128 sig_type=std_logic lab=kick1}
N 2080 300 2040 300 {lab=vss}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l130 sig_type=std_logic lab=vss}
N 2120 330 2160 330 {lab=kick}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l132 sig_type=std_logic lab=kick}
N 2120 300 2160 300 {lab=vdd}
C {devices/lab_pin.sym} 2160 300 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M10 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2520 270 2560 270 {lab=kick}
C {devices/lab_pin.sym} 2560 270 0 1 {name=l137 sig_type=std_logic lab=kick}
N 2480 300 2440 300 {lab=nbg}
C {devices/lab_pin.sym} 2440 300 0 0 {name=l139 sig_type=std_logic lab=nbg}
N 2520 330 2560 330 {lab=vss}
C {devices/lab_pin.sym} 2560 330 0 1 {name=l141 sig_type=std_logic lab=vss}
N 2520 300 2560 300 {lab=vss}
C {devices/lab_pin.sym} 2560 300 0 1 {name=l143 sig_type=std_logic lab=vss}
T {holds kick low once nbg is up} 2570 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2920 270 2960 270 {lab=pcore}
C {devices/lab_pin.sym} 2960 270 0 1 {name=l147 sig_type=std_logic lab=pcore}
N 2880 300 2840 300 {lab=kick}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l149 sig_type=std_logic lab=kick}
N 2920 330 2960 330 {lab=vss}
C {devices/lab_pin.sym} 2960 330 0 1 {name=l151 sig_type=std_logic lab=vss}
N 2920 300 2960 300 {lab=vss}
C {devices/lab_pin.sym} 2960 300 0 1 {name=l153 sig_type=std_logic lab=vss}
T {pulls pcore down while the cell is off} 2970 260 0 0 0.2 0.2 {}
T {TIA AND DAC BIAS} 0 1050 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M12 L=2.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 1570 60 1570 {lab=vg3mir}
C {devices/lab_pin.sym} 60 1570 0 1 {name=l159 sig_type=std_logic lab=vg3mir}
N -20 1600 -60 1600 {lab=nb}
C {devices/lab_pin.sym} -60 1600 0 0 {name=l161 sig_type=std_logic lab=nb}
N 20 1630 60 1630 {lab=vss}
C {devices/lab_pin.sym} 60 1630 0 1 {name=l163 sig_type=std_logic lab=vss}
N 20 1600 60 1600 {lab=vss}
C {devices/lab_pin.sym} 60 1600 0 1 {name=l165 sig_type=std_logic lab=vss}
T {20 uA from nb} 70 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=M13 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 1270 60 1270 {lab=vdd}
C {devices/lab_pin.sym} 60 1270 0 1 {name=l169 sig_type=std_logic lab=vdd}
N -20 1300 -60 1300 {lab=vg3mir}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l171 sig_type=std_logic lab=vg3mir}
N 20 1330 60 1330 {lab=vg3mir}
C {devices/lab_pin.sym} 60 1330 0 1 {name=l173 sig_type=std_logic lab=vg3mir}
N 20 1300 60 1300 {lab=vdd}
C {devices/lab_pin.sym} 60 1300 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=M14 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 420 1270 460 1270 {lab=vdd}
C {devices/lab_pin.sym} 460 1270 0 1 {name=l178 sig_type=std_logic lab=vdd}
N 380 1300 340 1300 {lab=vg3mir}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l180 sig_type=std_logic lab=vg3mir}
N 420 1330 460 1330 {lab=vg3}
C {devices/lab_pin.sym} 460 1330 0 1 {name=l182 sig_type=std_logic lab=vg3}
N 420 1300 460 1300 {lab=vdd}
C {devices/lab_pin.sym} 460 1300 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 420 1570 460 1570 {lab=vg3}
C {devices/lab_pin.sym} 460 1570 0 1 {name=l187 sig_type=std_logic lab=vg3}
N 380 1600 340 1600 {lab=vg3}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l189 sig_type=std_logic lab=vg3}
N 420 1630 460 1630 {lab=vg3src}
C {devices/lab_pin.sym} 460 1630 0 1 {name=l191 sig_type=std_logic lab=vg3src}
N 420 1600 460 1600 {lab=vss}
C {devices/lab_pin.sym} 460 1600 0 1 {name=l193 sig_type=std_logic lab=vss}
T {vg3 is one V_GS above the 0.32 V of R15, so the input nodes sit one V_GS of M3 lower, 0.48 V at tt and 0.42 V at ss_cold} 470 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1900 0 0 {name=R15 W=1 L=52.7 model=res_high_po spiceprefix=X mult=1}
N 400 1870 400 1850 {lab=vg3src}
C {devices/lab_pin.sym} 400 1850 0 1 {name=l197 sig_type=std_logic lab=vg3src}
N 400 1930 400 1950 {lab=vss}
C {devices/lab_pin.sym} 400 1950 0 1 {name=l199 sig_type=std_logic lab=vss}
N 380 1900 340 1900 {lab=vss}
C {devices/lab_pin.sym} 340 1900 0 0 {name=l201 sig_type=std_logic lab=vss}
T {17.5 kohm} 470 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=M16 L=12.8 W=4 nf=1 mult=40 model=pfet_01v8 spiceprefix=X}
N 1020 1270 1060 1270 {lab=vdd}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l205 sig_type=std_logic lab=vdd}
N 980 1300 940 1300 {lab=pb}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l207 sig_type=std_logic lab=pb}
N 1020 1330 1060 1330 {lab=pb}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l209 sig_type=std_logic lab=pb}
N 1020 1300 1060 1300 {lab=vdd}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {40 DAC units at 20 uA, so a unit carries 0.5 uA. W=4 L=8 alone needs V_SG of 1.8 V} 1070 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=M17 L=8 W=40 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 1020 1570 1060 1570 {lab=pb}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l215 sig_type=std_logic lab=pb}
N 980 1600 940 1600 {lab=ibias}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l217 sig_type=std_logic lab=ibias}
N 1020 1630 1060 1630 {lab=vss}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l219 sig_type=std_logic lab=vss}
N 1020 1600 1060 1600 {lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l221 sig_type=std_logic lab=vss}
T {20 uA from MND, a copy of the pin current} 1070 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1300 0 0 {name=M18 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1620 1270 1660 1270 {lab=vdd}
C {devices/lab_pin.sym} 1660 1270 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 1580 1300 1540 1300 {lab=pc}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l227 sig_type=std_logic lab=pc}
N 1620 1330 1660 1330 {lab=pc}
C {devices/lab_pin.sym} 1660 1330 0 1 {name=l229 sig_type=std_logic lab=pc}
N 1620 1300 1660 1300 {lab=vdd}
C {devices/lab_pin.sym} 1660 1300 0 1 {name=l231 sig_type=std_logic lab=vdd}
T {pc for the DAC cascodes, one lvt V_SG below vdd. A pfet_01v8 diode above it leaves no room at 1.62 V} 1670 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M19 L=2.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 1570 1660 1570 {lab=pc}
C {devices/lab_pin.sym} 1660 1570 0 1 {name=l235 sig_type=std_logic lab=pc}
N 1580 1600 1540 1600 {lab=nb}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l237 sig_type=std_logic lab=nb}
N 1620 1630 1660 1630 {lab=vss}
C {devices/lab_pin.sym} 1660 1630 0 1 {name=l239 sig_type=std_logic lab=vss}
N 1620 1600 1660 1600 {lab=vss}
C {devices/lab_pin.sym} 1660 1600 0 1 {name=l241 sig_type=std_logic lab=vss}
T {10 uA from nb} 1670 1560 0 0 0.2 0.2 {}
