v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_amp} 0 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=RFIN}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=RFS}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=RFOUT}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=VC}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=BIAS}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=G}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=DM}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=BAND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1[7:0] L=0.15 W=48 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {eight 7.2 um2 units of 4 um fingers, contacted at both ends for a gate resistance near 2 ohm; Q_in near 2.5} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=DM}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=RFS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.15 W=120 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {a third of M1: less drain capacitance on RFOUT, source pole above 6 GHz} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=RFOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=VC}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=DM}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RD1 W=5.73 L=2.5 model=res_high_po spiceprefix=X mult=1}
T {214 ohm: with the bypass switch's 35 ohm, R_D stays 250 ohm, 0.76 X_L at 2.4 GHz: 150 mV at 600 uA, for noise at the slow hot corner} 60 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l9 lab=DX}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l10 lab=RFOUT}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RD2 W=5.73 L=3.8 model=res_high_po spiceprefix=X mult=1}
T {288 ohm: R_D1 + R_D2 near 500 ohm, near the 580 ohm of the load at 915 MHz, so that the sub-GHz setting keeps gm*R_D at half the current} 60 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l20 lab=DX}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MBY L=0.35 W=240 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {bypasses R_D2 when BAND is low: 35 ohm on at tt, 42 ohm at the slow hot corner; source at VDD, so its drain capacitance sits on DX, which the on switch holds at VDD at 2.4 GHz} 360 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l22 lab=DX}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l23 lab=BAND}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CDC W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {3.6 pF, ten times C_in; bottom plate on the driven side} 660 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l12 lab=G}
C {devices/lab_pin.sym} 600 30 0 0 {name=l13 lab=RFIN}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RISO W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
T {12 kohm: isolates the bias filter, adds little noise} 660 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 170 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 600 230 0 0 {name=l15 lab=BIAS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CVC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.8 pF: RF ground at the cascode gate} 660 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l17 lab=VC}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l18 lab=VSS}
