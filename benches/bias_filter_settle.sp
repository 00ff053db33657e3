emelna bias filter settling after power-down

* Replica bias level at the reset code
.param vdd=1.2 vb_level=0.6

* Release power-down with a real edge through its driver
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pd_source pd 1k

* Step V_B up as PD falls, through the source resistance of M_b at 67 uA
vbias vb_source 0 pwl(0 0 0.5u 0 0.502u {vb_level})
rbias vb_source vb 500

xfilter 0 vb filt pd bias_filter

* R_iso and C_dc of the amplifier, with C_dc's far plate (RFIN) grounded
* as the off-core Lg grounds it
xriso filt gate 0 sky130_fd_pr__res_high_po w=0.35 l=11 mult=1 m=1
xcdc gate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2

.options method=gear reltol=1e-4

.control
set num_threads=1
save filt vb
tran 1n 6u 0 5n

* Take the end of the run as the settled level
let last = length(v(filt)) - 1
let filt_end = v(filt)[last]
let vb_end = v(vb)[last]
let filt_offset_mv = 1000*(filt_end - vb_end)

* Find the last entry into the 1 mV band, from PD falling
let filt_error = abs(v(filt) - filt_end)
meas tran band_entry when filt_error=1m cross=last
let settle_us = 1e6*(band_entry - 0.5u)

* Show that the end is settled, not still drifting
meas tran filt_5us find v(filt) at=5u
let filt_drift_mv = 1000*abs(filt_end - filt_5us)

echo "settle_us = $&settle_us"
echo "filt_offset_mv = $&filt_offset_mv"
echo "filt_drift_mv = $&filt_drift_mv"
.endc

.end
