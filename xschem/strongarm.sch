v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm} 0 -500 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=CMP}

T {input sampling} 0 -160 0 0 0.3 0.3 {}
T {INP and INN are held on C_k while CLK is low, so the charge that the pair draws when it turns on never reaches the sources.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2/0.15: settles C_k in the high phase, injects under 1 fC} 60 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=HOLD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=GP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches MSP} 760 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=INN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=HOLD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=GN}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CKP1 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {two units of 1.17 pF: C_k stays above 2 pF at the low cap corner} 1460 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l9 lab=GP}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CKP2 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {second unit of C_k on GP} 2160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l11 lab=GP}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CKN1 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matches CKP1} 60 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l13 lab=GN}
C {devices/lab_pin.sym} 0 330 0 0 {name=l14 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CKN2 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matches CKP2} 760 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 270 0 0 {name=l15 lab=GN}
C {devices/lab_pin.sym} 700 330 0 0 {name=l16 lab=VDD}

T {latch} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M1 L=1 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
T {120 um2: pair offset sigma 0.44 mV} 1460 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l17 lab=DP}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l18 lab=GP}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M2 L=1 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches M1} 2160 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l21 lab=DN}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l22 lab=GN}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M11 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak tail: the pair integrates in weak inversion, which divides the offset of M3 and M4 by five} 2860 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l26 lab=EVAL}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3 L=0.6 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {4.8 um2: its offset reaches the input at a fifth of its value} 60 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=XP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=XN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 lab=DP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M4 L=0.6 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches M3} 760 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 570 0 1 {name=l33 lab=XN}
C {devices/lab_pin.sym} 680 600 0 0 {name=l34 lab=XP}
C {devices/lab_pin.sym} 720 630 0 1 {name=l35 lab=DN}
C {devices/lab_pin.sym} 720 600 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M5 L=0.6 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {conducts only after the NMOS pair has regenerated, so its offset hardly counts} 1460 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l38 lab=XN}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l39 lab=XP}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M6 L=0.6 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M5} 2160 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l42 lab=XP}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l43 lab=XN}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l44 lab=VDD}

T {precharge} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum length, resets XP in a few ns} 60 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l46 lab=EVAL}
C {devices/lab_pin.sym} 20 930 0 1 {name=l47 lab=XP}
C {devices/lab_pin.sym} 20 900 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M7} 760 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 870 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 680 900 0 0 {name=l50 lab=EVAL}
C {devices/lab_pin.sym} 720 930 0 1 {name=l51 lab=XN}
C {devices/lab_pin.sym} 720 900 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {resets DP, about 0.1 pF, well inside the high phase} 1460 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l54 lab=EVAL}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l55 lab=DP}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M9} 2160 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l58 lab=EVAL}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l59 lab=DN}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pulls TAIL to VDD, so the pair gives its channel charge back within ns and C_k settles from 20 kohm} 2860 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l142 lab=EVAL}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l143 lab=TAIL}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l144 lab=VDD}

T {clock} 0 1020 0 0 0.3 0.3 {}
T {HOLD opens the switches two gate delays before EVAL starts the latch.} 0 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MC1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, light load} 60 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=CLK}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l63 lab=HOLD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MC1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, light load} 60 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l65 lab=HOLD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l66 lab=CLK}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MC2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {delay stage} 760 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l70 lab=HOLD}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l71 lab=HOLDB}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MC2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {delay stage} 760 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l73 lab=HOLDB}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l74 lab=HOLD}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MC3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives four 2 um gates and the tail} 1460 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l78 lab=HOLDB}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l79 lab=EVAL}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MC3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives four 2 um gates and the tail} 1460 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l81 lab=EVAL}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l82 lab=HOLDB}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l84 lab=VSS}

T {output stage} 0 1620 0 0 0.3 0.3 {}
T {The C-element changes CMP only when exactly one of SET and RESETB calls for it, so CMP holds through the precharge and while both latch nodes sag together in a slow decision.} 0 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MXPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal small loads on XP and XN} 60 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l86 lab=XP}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l87 lab=SET}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MXPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal small loads on XP and XN} 60 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l89 lab=SET}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l90 lab=XP}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1800 0 0 {name=MXNP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches MXPP} 760 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l94 lab=XN}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l95 lab=RESET}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 2100 0 0 {name=MXNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches MXPN} 760 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l97 lab=RESET}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l98 lab=XN}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 720 2100 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=MRBP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {double width, so RESET carries the same gate load as SET} 1460 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l102 lab=RESET}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l103 lab=RESETB}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MRBN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {double width, so RESET carries the same gate load as SET} 1460 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2070 0 1 {name=l105 lab=RESETB}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l106 lab=RESET}
C {devices/lab_pin.sym} 1420 2130 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1420 2100 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MOP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the logic input and its wiring with edges under 1 ns} 2160 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l110 lab=YB}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l111 lab=CMP}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=MON L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives the logic input and its wiring with edges under 1 ns} 2160 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 2070 0 1 {name=l113 lab=CMP}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l114 lab=YB}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2120 2100 0 1 {name=l116 lab=VSS}

T {C-element: YB is the inverse of the majority of SET, RESETB and CMP} 0 2300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MCP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum stacked pull-up} 60 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l118 lab=SET}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l119 lab=PA}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 2500 0 0 {name=MCP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum stacked pull-up} 760 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 2470 0 1 {name=l121 lab=PA}
C {devices/lab_pin.sym} 680 2500 0 0 {name=l122 lab=RESETB}
C {devices/lab_pin.sym} 720 2530 0 1 {name=l123 lab=YB}
C {devices/lab_pin.sym} 720 2500 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2500 0 0 {name=MCP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum holding pull-up} 1460 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2470 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1380 2500 0 0 {name=l126 lab=SET}
C {devices/lab_pin.sym} 1420 2530 0 1 {name=l127 lab=PC}
C {devices/lab_pin.sym} 1420 2500 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2500 0 0 {name=MCP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum holding pull-up} 2160 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 2470 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 2080 2500 0 0 {name=l130 lab=RESETB}
C {devices/lab_pin.sym} 2120 2530 0 1 {name=l131 lab=PC}
C {devices/lab_pin.sym} 2120 2500 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2500 0 0 {name=MCP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum holding pull-up} 2860 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 2470 0 1 {name=l133 lab=PC}
C {devices/lab_pin.sym} 2780 2500 0 0 {name=l134 lab=CMP}
C {devices/lab_pin.sym} 2820 2530 0 1 {name=l135 lab=YB}
C {devices/lab_pin.sym} 2820 2500 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MCN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum stacked pull-down} 60 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l137 lab=YB}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l138 lab=SET}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l139 lab=NA}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 2800 0 0 {name=MCN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum stacked pull-down} 760 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l145 lab=NA}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l146 lab=RESETB}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2800 0 0 {name=MCN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum holding pull-down} 1460 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l149 lab=YB}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l150 lab=CMP}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l151 lab=NC}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2800 0 0 {name=MCN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum holding pull-down} 2160 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 2770 0 1 {name=l153 lab=NC}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l154 lab=SET}
C {devices/lab_pin.sym} 2120 2830 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2120 2800 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2800 0 0 {name=MCN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum holding pull-down} 2860 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 2770 0 1 {name=l157 lab=NC}
C {devices/lab_pin.sym} 2780 2800 0 0 {name=l158 lab=RESETB}
C {devices/lab_pin.sym} 2820 2830 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2820 2800 0 1 {name=l160 lab=VSS}
