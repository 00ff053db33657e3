emelna rf example, S-parameters
.include rf_example_dut.spice

Vdd vdd 0 {vdd}
X1 ant out vdd rf_example_dut

* ports at 50 ohm
V1 ant 0 dc 0 ac 1 portnum 1 z0 50
V2 port2 0 dc 0 ac 0 portnum 2 z0 50

* Block DC at port 2, because a port loads its node with 50 ohm at DC as well.
* 1 mF stays below 2 uohm at 0.1 GHz, while 1 F upsets the solver by 1e-3 in S.
Cblock port2 out 1e-3

.csparam Rbase=50

.control
set num_threads=1
sp lin 991 0.1G 10G
wrs2p rf_example.s2p
.endc
.end
