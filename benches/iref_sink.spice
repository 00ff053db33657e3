* IREF sink of the SoC

* The 10 uA reference leaves the IREF pin through a kit NMOS mirror, which
* cannot pull the pin below VSS while PD opens the DAC's reference.
* The mirror's own 10 uA comes from an ideal source on a bench node, so the
* supply current of the IP stays apart from it. Long devices keep the
* mirror's own mismatch near 1% of the reference.
.subckt iref_sink IREF VSS
iset VSS mirror 10u
xdiode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xout IREF mirror VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
cpin IREF VSS 0.5p
.ends
