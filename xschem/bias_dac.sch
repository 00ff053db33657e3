v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac} 0 -500 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=CODE4}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=CODE3}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=CODE2}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=CODE1}
C {devices/ipin.sym} -600 -80 0 0 {name=p9 lab=CODE0}
C {devices/ipin.sym} -600 -40 0 0 {name=p10 lab=HALF}
C {devices/ipin.sym} -600 -20 0 0 {name=p14 lab=BAND}
C {devices/opin.sym} -600 0 0 0 {name=p11 lab=VB}
C {devices/opin.sym} -600 40 0 0 {name=p12 lab=VC}
C {devices/iopin.sym} -600 80 0 0 {name=p13 lab=GREF}
T {Reference} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MREF[1:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {two units and a half cell on 10 uA, 4 uA a unit: 31 steps span 1.65 of the nominal replica current, which the M_b to M1r mismatch of about 10 percent needs at both ends; lvt keeps the diode near 0.65 V at 1.08 V} 60 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=SR}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=GREF}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=GREF}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=SWR[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {always on: every unit sees the same switch drop} 60 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l7 lab=SR}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MREFH L=3 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {half reference cell, the half-LSB cell's size} 360 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l113 lab=SR}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l114 lab=GREF}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l115 lab=GREF}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MISO L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {disconnects IREF in power-down} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=GREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=IREF}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {turns every mirror off in power-down} 60 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l15 lab=GREF}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 lab=VDD}
T {Sub-GHz reference} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=SWR2[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {on when BAND is high, the same switch as the other reference units} 60 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 320 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 350 0 0 {name=l98 lab=BANDB}
C {devices/lab_pin.sym} 20 380 0 0 {name=l99 lab=SR2}
C {devices/lab_pin.sym} 20 350 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MREF2[1:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {two more units and a half cell: with BAND high the reference diode is five units, so every mirrored current halves} 60 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l101 lab=SR2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l102 lab=GREF}
C {devices/lab_pin.sym} 20 530 0 0 {name=l103 lab=GREF}
C {devices/lab_pin.sym} 20 500 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MREF2H L=3 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l117 lab=SR2}
C {devices/lab_pin.sym} 280 500 0 0 {name=l118 lab=GREF}
C {devices/lab_pin.sym} 320 530 0 0 {name=l119 lab=GREF}
C {devices/lab_pin.sym} 320 500 0 0 {name=l120 lab=VDD}
T {Base current, 7 units} 600 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=SWBASE[6:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {always on} 660 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l19 lab=SBASE}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MBASE[6:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {7 units, 0.37 of the nominal replica current, so that the searches over corners, crossings and mismatch end about six codes from either end} 660 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l21 lab=SBASE}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=GREF}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l23 lab=VB}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l24 lab=VDD}
T {Binary outputs} 1200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=SW4[15:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {one switch per unit} 1260 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l26 lab=CB4}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l27 lab=S4}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MU4[15:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MSB, 16 units; 36 um2 units for a sigma near 1.5 percent} 1260 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l29 lab=S4}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l30 lab=GREF}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l31 lab=VB}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -350 0 0 {name=SW3[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l34 lab=CB3}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l35 lab=S3}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MU3[7:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {8 units} 1660 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l37 lab=S3}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l38 lab=GREF}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l39 lab=VB}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -350 0 0 {name=SW2[3:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l42 lab=CB2}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l43 lab=S2}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MU2[3:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {4 units} 2060 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l45 lab=S2}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l46 lab=GREF}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l47 lab=VB}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -350 0 0 {name=SW1[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -380 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2380 -350 0 0 {name=l50 lab=CB1}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l51 lab=S1}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=MU1[1:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {2 units} 2460 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l53 lab=S1}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l54 lab=GREF}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l55 lab=VB}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -350 0 0 {name=SW0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -380 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2780 -350 0 0 {name=l58 lab=CB0}
C {devices/lab_pin.sym} 2820 -320 0 0 {name=l59 lab=S0}
C {devices/lab_pin.sym} 2820 -350 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -200 0 0 {name=MU0 L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LSB, 5.3 percent of nominal} 2860 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l61 lab=S0}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l62 lab=GREF}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l63 lab=VB}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -350 0 0 {name=SWH L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -380 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 3180 -350 0 0 {name=l66 lab=CBH}
C {devices/lab_pin.sym} 3220 -320 0 0 {name=l67 lab=SH}
C {devices/lab_pin.sym} 3220 -350 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -200 0 0 {name=MUH L=3 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {half-LSB cell, half a unit's width; rounds the search} 3260 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 -230 0 0 {name=l69 lab=SH}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l70 lab=GREF}
C {devices/lab_pin.sym} 3220 -170 0 0 {name=l71 lab=VB}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l72 lab=VDD}
T {Cascode bias current} 600 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 50 0 0 {name=SWC[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {always on} 660 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 20 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 580 50 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 620 80 0 0 {name=l75 lab=SC}
C {devices/lab_pin.sym} 620 50 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MUC[1:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {I_C, 8 uA: two units, about a ninth of the nominal replica current} 660 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l77 lab=SC}
C {devices/lab_pin.sym} 580 200 0 0 {name=l78 lab=GREF}
C {devices/lab_pin.sym} 620 230 0 0 {name=l79 lab=VC}
C {devices/lab_pin.sym} 620 200 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=SWC2[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {on when BAND is high} 660 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 320 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 580 350 0 0 {name=l106 lab=BANDB}
C {devices/lab_pin.sym} 620 380 0 0 {name=l107 lab=SC2}
C {devices/lab_pin.sym} 620 350 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MUC2[1:0] L=3 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {two more I_C units with BAND high, so that I_C stays 8 uA on the halved unit current} 660 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 470 0 0 {name=l109 lab=SC2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l110 lab=GREF}
C {devices/lab_pin.sym} 620 530 0 0 {name=l111 lab=VC}
C {devices/lab_pin.sym} 620 500 0 0 {name=l112 lab=VDD}
T {Power-down and switch drive} 1200 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MPDB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l81 lab=VB}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l82 lab=PD}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=MPDC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l85 lab=VC}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l86 lab=PD}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 50 0 0 {name=MINVP[7:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {switch drivers: PD, HALF, CODE and BAND inverted} 1860 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 20 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l90 lab=PD,HALF,CODE4,CODE3,CODE2,CODE1,CODE0,BAND}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l91 lab=PDB,CBH,CB4,CB3,CB2,CB1,CB0,BANDB}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MINVN[7:0] L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l93 lab=PDB,CBH,CB4,CB3,CB2,CB1,CB0,BANDB}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l94 lab=PD,HALF,CODE4,CODE3,CODE2,CODE1,CODE0,BAND}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l96 lab=VSS}
