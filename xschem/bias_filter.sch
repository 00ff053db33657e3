v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_filter} 0 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=VB}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=FILT}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=PD}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RF W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
T {28 kohm, above 50/gm of M_b} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VB}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=FILT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CF W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {3.6 pF: with C_dc also charged through R_f, the bias settles with a tau near 0.26 us} 360 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=FILT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {empties C_f in power-down} 660 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l6 lab=FILT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=PD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=VSS}
