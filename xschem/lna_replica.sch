v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_replica} 0 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VC}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=DREP}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=NB}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=DR1}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=BAND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MB L=0.15 W=48 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {one M1 unit, the bias device} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=NB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=VB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2B L=0.15 W=45 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {three M2R units: its drain sits at VB, not near VDD, and the lower barrier lowering costs it about 40 mV of threshold, which the width returns so that NB meets DR1} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l24 lab=VB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l25 lab=VC}
C {devices/lab_pin.sym} 20 30 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M1R L=0.15 W=48 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {one M1 unit} 360 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 lab=DR1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=VB}
C {devices/lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2R L=0.15 W=15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {M2 over eight} 360 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=DREP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=VC}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=DR1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RREP1[7:0] W=5.73 L=2.5 model=res_high_po spiceprefix=X mult=1}
T {eight R_D1 units in series, 1.71 kohm} 360 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l13 lab=DXR,RR[6:0]}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l14 lab=RR[6:0],DREP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=RREP2[7:0] W=5.73 L=3.8 model=res_high_po spiceprefix=X mult=1}
T {eight R_D2 units in series, 2.30 kohm, for the sub-GHz setting} 360 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l28 lab=VDD,RS[6:0]}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l29 lab=RS[6:0],DXR}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MBYR L=0.35 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {the main bypass switch over eight, six of its fingers: at an eighth of the current it drops the same voltage, so R_rep stays 8 R_D when BAND is low} 760 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l31 lab=DXR}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l32 lab=BAND}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=RC W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
T {25 kohm: 0.2 V at I_C = 8 uA under the stack sets every M1-type drain} 760 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 170 0 0 {name=l16 lab=NBC}
C {devices/lab_pin.sym} 700 230 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2C L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {M2R at the current density of 75 uA over 15 um, at I_C = 8 uA} 760 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l20 lab=VC}
C {devices/lab_pin.sym} 680 0 0 0 {name=l21 lab=VC}
C {devices/lab_pin.sym} 720 30 0 0 {name=l22 lab=NBC}
C {devices/lab_pin.sym} 720 0 0 0 {name=l23 lab=VSS}
