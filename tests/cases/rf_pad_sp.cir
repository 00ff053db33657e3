rf matched pad, voltage ratio 2, S-parameters
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

* T pad for 50 ohm
R1 p1 mid {50/3}
R2 mid 0 {200/3}
R3 mid p2 {50/3}

.csparam Rbase=50

.control
set num_threads=1
sp lin 991 0.1G 10G
wrs2p rf_pad.s2p
.endc
.end
