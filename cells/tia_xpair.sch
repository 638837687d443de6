v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED ACTIVE FEEDBACK} 100 -200 0 0 0.4 0.4 {}
T {The pair has its own tails, so it acts on the difference of the halves only and adds no common-mode loop} 100 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=ba}
C {devices/ipin.sym} -300 -230 0 0 {name=p2 lab=br}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=aa}
C {devices/iopin.sym} -300 -170 0 0 {name=p4 lab=ar}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} -300 -110 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=MFA L=0.3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M_F, 25 uA each; gm_F R_D3 near A/4 of the loop above a few hundred MHz} 100 60 0 0 0.2 0.2 {}
N 200 -30 200 -50 {lab=ar}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l1 lab=ar}
N 160 0 140 0 {lab=ba}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 lab=ba}
N 200 30 200 50 {lab=ta}
C {devices/lab_pin.sym} 200 50 0 0 {name=l3 lab=ta}
N 200 0 220 0 {lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MFR L=0.3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 -30 500 -50 {lab=aa}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l5 lab=aa}
N 460 0 440 0 {lab=br}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=br}
N 500 30 500 50 {lab=tr}
C {devices/lab_pin.sym} 500 50 0 0 {name=l7 lab=tr}
N 500 0 520 0 {lab=vss}
C {devices/lab_pin.sym} 520 0 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 200 0 0 {name=MTA L=2.5 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Tails, 1.25 bias diodes (25 uA) each} 100 260 0 0 0.2 0.2 {}
N 200 170 200 150 {lab=ta}
C {devices/lab_pin.sym} 200 150 0 0 {name=l9 lab=ta}
N 160 200 140 200 {lab=nb}
C {devices/lab_pin.sym} 140 200 0 0 {name=l10 lab=nb}
N 200 230 200 250 {lab=vss}
C {devices/lab_pin.sym} 200 250 0 0 {name=l11 lab=vss}
N 200 200 220 200 {lab=vss}
C {devices/lab_pin.sym} 220 200 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MTR L=2.5 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 170 500 150 {lab=tr}
C {devices/lab_pin.sym} 500 150 0 0 {name=l13 lab=tr}
N 460 200 440 200 {lab=nb}
C {devices/lab_pin.sym} 440 200 0 0 {name=l14 lab=nb}
N 500 230 500 250 {lab=vss}
C {devices/lab_pin.sym} 500 250 0 0 {name=l15 lab=vss}
N 500 200 520 200 {lab=vss}
C {devices/lab_pin.sym} 520 200 2 0 {name=l16 lab=vss}
T {DC DEGENERATION} 800 -200 0 0 0.4 0.4 {}
T {R_F splits the tails and takes the pair's gm at DC down by about three, so an offset on b, from M1 or from the pair itself, reaches node a of the other half at a third of the current. C_F restores the full gm between about 0.2 and 0.6 GHz, below the loop's crossover, where it needs the full A_AF} 800 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RF W=1 L=25 model=res_high_po spiceprefix=X mult=1}
N 900 -30 900 -50 {lab=ta}
C {devices/lab_pin.sym} 900 -50 0 0 {name=l17 lab=ta}
N 900 30 900 50 {lab=tr}
C {devices/lab_pin.sym} 900 50 0 0 {name=l18 lab=tr}
N 880 0 860 0 {lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CFA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1100 -30 1100 -50 {lab=ta}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l20 lab=ta}
N 1100 30 1100 50 {lab=tr}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l21 lab=tr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CFR model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1300 -30 1300 -50 {lab=tr}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l22 lab=tr}
N 1300 30 1300 50 {lab=ta}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l23 lab=ta}
T {C_F, anti-parallel so that each source sees one top and one bottom plate} 1070 80 0 0 0.2 0.2 {}
