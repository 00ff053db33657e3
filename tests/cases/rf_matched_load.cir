rf matched load
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rload p1 0 50
Rout p2 0 50

* Couple the ports weakly, because K is undefined with S21 exactly zero
Rcouple p1 p2 1meg

.csparam Rbase=50

.control
set num_threads=1
sp lin 991 0.1G 10G
wrs2p rf_matched_load.s2p
.endc
.end
