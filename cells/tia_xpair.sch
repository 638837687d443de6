v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED ACTIVE FEEDBACK} 100 -200 0 0 0.4 0.4 {}
T {The pair has its own tail, so it acts on the difference of the halves only and adds no common-mode loop} 100 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=ba}
C {devices/ipin.sym} -300 -230 0 0 {name=p2 lab=br}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=aa}
C {devices/iopin.sym} -300 -170 0 0 {name=p4 lab=ar}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} -300 -110 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=MFA L=0.3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M_F, 25 uA each; gm_F R_D3 near A/4 of the loop with the faster M3} 100 60 0 0 0.2 0.2 {}
N 200 -30 200 -50 {lab=ar}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l1 lab=ar}
N 160 0 140 0 {lab=ba}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 lab=ba}
N 200 30 200 50 {lab=tail}
C {devices/lab_pin.sym} 200 50 0 0 {name=l3 lab=tail}
N 200 0 220 0 {lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MFR L=0.3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 -30 500 -50 {lab=aa}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l5 lab=aa}
N 460 0 440 0 {lab=br}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=br}
N 500 30 500 50 {lab=tail}
C {devices/lab_pin.sym} 500 50 0 0 {name=l7 lab=tail}
N 500 0 520 0 {lab=vss}
C {devices/lab_pin.sym} 520 0 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 330 200 0 0 {name=MT L=2.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Tail, 2.5 bias diodes (50 uA)} 390 180 0 0 0.2 0.2 {}
N 350 170 350 150 {lab=tail}
C {devices/lab_pin.sym} 350 150 0 0 {name=l9 lab=tail}
N 310 200 290 200 {lab=nb}
C {devices/lab_pin.sym} 290 200 0 0 {name=l10 lab=nb}
N 350 230 350 250 {lab=vss}
C {devices/lab_pin.sym} 350 250 0 0 {name=l11 lab=vss}
N 350 200 370 200 {lab=vss}
C {devices/lab_pin.sym} 370 200 2 0 {name=l12 lab=vss}
