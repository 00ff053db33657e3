v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {track_probe} 0 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=GREF}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=PROBE_LOW}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=PROBE_HIGH}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=DREP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVLP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as the DAC's switch inverters} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PROBE_LOW}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=LOWB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MINVLN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=LOWB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=PROBE_LOW}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MINVHP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l10 lab=PROBE_HIGH}
C {devices/lab_pin.sym} 20 530 0 1 {name=l11 lab=HIGHB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MINVHN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l13 lab=HIGHB}
C {devices/lab_pin.sym} -20 700 0 0 {name=l14 lab=PROBE_HIGH}
C {devices/lab_pin.sym} 20 730 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=SWL L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {source switch, as a DAC unit's} 760 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=LOWB}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 lab=SL}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MPL L=3 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {half a DAC unit, as the half-LSB cell: sources half a step into D_rep} 760 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 170 0 1 {name=l21 lab=SL}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 lab=GREF}
C {devices/lab_pin.sym} 720 230 0 1 {name=l23 lab=DREP}
C {devices/lab_pin.sym} 720 200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=SWH L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {source switch, as a DAC unit's} 1460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=HIGHB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l27 lab=SH}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MPH L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {one DAC unit, turned down by the NMOS mirror} 1460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l29 lab=SH}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 lab=GREF}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l31 lab=NM}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MND L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {16 um2 for about 3% between the pair in weak inversion} 1460 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l33 lab=NM}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l34 lab=NM}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MNO L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {draws one step from D_rep, which keeps about 1 V} 1460 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l37 lab=DREP}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l38 lab=NM}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MNOFF L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {empties the mirror gate while the probe is off} 2160 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l41 lab=NM}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l42 lab=HIGHB}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l44 lab=VSS}
