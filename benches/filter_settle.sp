emelna main gate settling through the bias filter

.include ../spice/lna_core.spice
.include ../spice/core_wiring.spice
.include offcore.spice
.include iref_sink.spice

* Supply and reference sink
.param band=0
vdd vdd 0 {vdd}
xiref iref 0 iref_sink

* Hold the reset code 10000 with the half cell off, through the drivers
vcode4 code4_source 0 {vdd}
vcode3 code3_source 0 0
vcode2 code2_source 0 0
vcode1 code1_source 0 0
vcode0 code0_source 0 0
vhalf half_source 0 0
* The 2.4 GHz setting unless a row sets band = 1
vband band 0 {band*vdd}
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
rhalf half_source half 1k

* Release power-down with a real edge
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pd_source pd 1k

* Core with its bias filter, antenna, off-core inductors and next stage
xcore vdd 0 rfin rfs rfout iref pd code4 code3 code2 code1 code0 half band vb vb vdd drep filt gref lna_core
xfilter 0 vb filt pd bias_filter
rantenna antenna 0 50
xoffcore antenna rfin rfs 0 offcore_inductors
xwiring 0 rfin rfout core_wiring
cnext rfout 0 150f

.options method=gear reltol=1e-4

.control
set num_threads=1
save xcore.g vb
tran 1n 6u

* Take the end of the run as the settled gate
let gate = v(xcore.g)
let last = length(gate) - 1
let gate_end = gate[last]
let vb_end = v(vb)[last]
let gate_offset_mv = 1000*(gate_end - vb_end)

* Find the last entry into the 1 mV band, from PD falling at 0.5 us
let gate_error = abs(gate - gate_end)
meas tran band_entry when gate_error=1m cross=last
let settle_us = 1e6*band_entry - 0.5

* Show that the end is settled, not still drifting
meas tran gate_5us find v(xcore.g) at=5u
let gate_drift_mv = 1000*abs(gate_end - gate_5us)

echo "settle_us = $&settle_us"
echo "gate_offset_mv = $&gate_offset_mv"
echo "gate_drift_mv = $&gate_drift_mv"
.endc

.end
