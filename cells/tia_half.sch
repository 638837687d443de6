v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-GATE INPUT} 100 -320 0 0 0.4 0.4 {}
T {LOCAL LOOP, CG THEN CS} 560 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -230 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -300 -170 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=g}
C {devices/iopin.sym} -300 -125 0 0 {name=p10 lab=s}
C {devices/ipin.sym} -300 -110 0 0 {name=p6 lab=nb}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=vg3}
C {devices/iopin.sym} -300 -50 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1 W=5.73 L=21.5 model=res_high_po spiceprefix=X mult=1}
T {R_D1 1.2 kohm sets the transimpedance; 5.73 um wide and 123 um2 keep its share of the offset near 0.8 uA} 240 -230 0 0 0.2 0.2 {}
N 200 -230 200 -260 {lab=vdd}
C {devices/lab_pin.sym} 200 -260 0 0 {name=l1 lab=vdd}
N 200 -170 200 -140 {lab=out}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l2 lab=out}
N 180 -200 160 -200 {lab=vss}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {M1 common gate, about 0.3 mA; 20 um gives gm1 near 5 mS for an input resistance of 30 to 60 ohm with the loop} 240 -60 0 0 0.2 0.2 {}
N 200 -30 200 -50 {lab=out}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l4 lab=out}
N 160 0 140 0 {lab=g}
C {devices/lab_pin.sym} 140 0 0 0 {name=l5 lab=g}
N 200 30 200 50 {lab=in}
C {devices/lab_pin.sym} 200 50 0 0 {name=l6 lab=in}
N 200 0 220 0 {lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 200 0 0 {name=MS L=2.5 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {Sink, 20x the bias diode (0.43 mA). 0.5 V of overdrive halves its gm against 0.27 V, and with it the sink's white noise at the input; the input node keeps 0.42 V at ss_cold} 240 170 0 0 0.2 0.2 {}
N 200 170 200 150 {lab=in}
C {devices/lab_pin.sym} 200 150 0 0 {name=l8 lab=in}
N 160 200 140 200 {lab=nb}
C {devices/lab_pin.sym} 140 200 0 0 {name=l9 lab=nb}
N 200 230 200 250 {lab=vss}
C {devices/lab_pin.sym} 200 250 0 0 {name=l10 lab=vss}
N 200 200 220 200 {lab=vss}
C {devices/lab_pin.sym} 220 200 2 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 -200 0 0 {name=R3 W=2 L=16 model=res_high_po spiceprefix=X mult=1}
T {R_D3 about 2.6 kohm. The drop across it sets M3's current and, with gm3, the loop gain. M5's offset reaches the input divided by R_D3, and I3 dR/R reaches it directly, so 2 um wide and 32 um2} 660 -230 0 0 0.2 0.2 {}
N 620 -230 620 -260 {lab=vdd}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l12 lab=vdd}
N 620 -170 620 -140 {lab=a}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l13 lab=a}
N 600 -200 580 -200 {lab=vss}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
T {M3 common gate, about 0.2 mA in moderate inversion. Its voltage noise across the input capacitance is most of the decision noise, so W=80 at L=0.15 gives gm3 near 4 mS (gm/I about 19) for about 0.1 pF more on the input node} 660 -60 0 0 0.2 0.2 {}
N 620 -30 620 -50 {lab=a}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l15 lab=a}
N 580 0 560 0 {lab=vg3}
C {devices/lab_pin.sym} 560 0 0 0 {name=l16 lab=vg3}
N 620 30 620 50 {lab=in}
C {devices/lab_pin.sym} 620 50 0 0 {name=l17 lab=in}
N 620 0 640 0 {lab=vss}
C {devices/lab_pin.sym} 640 0 2 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -200 0 0 {name=R5 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
T {R_D5 about 2 kohm, low so that node b is no slower than the input} 1060 -230 0 0 0.2 0.2 {}
N 1020 -230 1020 -260 {lab=vdd}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l19 lab=vdd}
N 1020 -170 1020 -140 {lab=b}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l20 lab=b}
N 1000 -200 980 -200 {lab=vss}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M5 common source, about 0.25 mA. 0.8 um2 is the most that node a can carry, and M5 is still the largest offset term. Its source goes to pin s, where rx_core couples both halves through one resistor, so that only the common-mode gain is degenerated} 1060 -60 0 0 0.2 0.2 {}
N 1020 -30 1020 -50 {lab=b}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l22 lab=b}
N 980 0 960 0 {lab=a}
C {devices/lab_pin.sym} 960 0 0 0 {name=l23 lab=a}
N 1020 30 1020 50 {lab=s}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l24 lab=s}
N 1020 0 1040 0 {lab=vss}
C {devices/lab_pin.sym} 1040 0 2 0 {name=l25 lab=vss}
