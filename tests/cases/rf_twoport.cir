rf unequal two-port
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

* port 1 arm, series resonance at 2.38 GHz
L1 p1 n1 30n
C1 n1 n2 0.1491p
R1 n2 a 12
Ra a 0 150

* forward transconductance and feedthrough
Gforward b 0 a 0 10m
Rab a b 400

* port 2 arm, series resonance at 2.43 GHz
Rb b 0 90
L2 b n3 30n
C2 n3 n4 0.1430p
R2 n4 p2 20

.csparam Rbase=50

.control
set num_threads=1
sp lin 991 0.1G 10G
wrs2p rf_twoport.s2p
.endc
.end
