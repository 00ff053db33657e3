* lna_core cut down to one device of each block, for the noise table tests
.subckt lna_core VDD VSS RFIN RFS RFOUT FILT
X0 dm g RFS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 RFOUT vc dm VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X2 RFOUT VDD VSS sky130_fd_pr__res_high_po_5p73 l=3.1
X3 FILT g VSS sky130_fd_pr__res_high_po_0p35 l=11
X4 vc vc nbc VSS sky130_fd_pr__nfet_01v8_lvt w=1.67 l=0.15
.ends
