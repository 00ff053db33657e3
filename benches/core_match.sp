emelna main to replica current match

.include ../spice/lna_core.spice
.include offcore.spice
.include iref_sink.spice
.param mc_mm_switch=1
.param band=0

* Supply and reference sink
vdd vdd 0 {vdd}
xiref iref 0 iref_sink

* Code 12 with the half cell on, through the drivers
vcode4 code4_source 0 0
vcode3 code3_source 0 {vdd}
vcode2 code2_source 0 {vdd}
vcode1 code1_source 0 0
vcode0 code0_source 0 0
vhalf half_source 0 {vdd}
* The 2.4 GHz setting unless a row sets band = 1
vband band 0 {band*vdd}
vpd pd_source 0 0
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
rhalf half_source half 1k
rpd pd_source pd 1k

* Core with its bias filter, antenna, off-core inductors and next stage
xcore vdd 0 rfin rfs rfout iref pd code4 code3 code2 code1 code0 half band vb vb vrep drep filt gref lna_core
xfilter 0 vb filt pd bias_filter
rantenna antenna 0 50
xoffcore antenna rfin rfs_probe 0 offcore_inductors
cnext rfout 0 150f

* Probe the main and replica currents where they leave the core
vmain rfs rfs_probe 0
vreplica vdd vrep 0

.control
set num_threads=1
op

* Compare the main stage with eight replica units
let i_m1r = i(vreplica)
let main_ua = 1e6*i(vmain)
let replica_ua = 1e6*i_m1r
let main_ratio = i(vmain)/(8*i_m1r)
print replica_ua main_ua main_ratio
.endc

.end
