emelna replica current ratio and stack drain voltages

.include ../spice/lna_core.spice
.include offcore.spice
.include iref_sink.spice

.param b4=0 b3=1 b2=1 b1=0 b0=0 bh=1
.param band=0

* Supply and reference sink
vdd vdd 0 {vdd}
xiref iref 0 iref_sink

* Code, half cell and power-down through their drivers
vcode4 code4_source 0 {vdd*b4}
vcode3 code3_source 0 {vdd*b3}
vcode2 code2_source 0 {vdd*b2}
vcode1 code1_source 0 {vdd*b1}
vcode0 code0_source 0 {vdd*b0}
vhalf half_source 0 {vdd*bh}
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
* The DAC and replica currents are read through sources where the core's pins join.
xcore vdd 0 rfin rfs rfout iref pd code4 code3 code2 code1 code0 half band vb idac vrep drep filt gref lna_core
vdac idac vb 0
vreplica vdd vrep 0
xfilter 0 vb filt pd bias_filter
rantenna antenna 0 50
xoffcore antenna rfin rfs 0 offcore_inductors
cnext rfout 0 150f

.control
set num_threads=1

* Step the code from the bottom of its range through the middle to the top
foreach code 0 12 31
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let bh = 1
  if $code = 0
    let bh = 0
  end
  alterparam b4=$&b4
  alterparam b3=$&b3
  alterparam b2=$&b2
  alterparam b1=$&b1
  alterparam b0=$&b0
  alterparam bh=$&bh
  reset
  op

  * Read the replica pair and the three drains
  let i_mb = i(vdac)
  let i_m1r = i(vreplica)
  let ratio = i_m1r/i_mb
  let drain_mb_mv = 1000*v(xcore.nb)
  let drain_m1r_mv = 1000*v(xcore.dr1)
  let drain_m1_mv = 1000*v(xcore.dm)

  * Take the largest difference between the drains
  let drain_spread_mv = abs(drain_mb_mv - drain_m1r_mv)
  if abs(drain_mb_mv - drain_m1_mv) > drain_spread_mv
    let drain_spread_mv = abs(drain_mb_mv - drain_m1_mv)
  end
  if abs(drain_m1r_mv - drain_m1_mv) > drain_spread_mv
    let drain_spread_mv = abs(drain_m1r_mv - drain_m1_mv)
  end

  echo "code = $code"
  echo "half = $&bh"
  print i_mb i_m1r drain_mb_mv drain_m1r_mv drain_m1_mv ratio drain_spread_mv
end
.endc

.end
