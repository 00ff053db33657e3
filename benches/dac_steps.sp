emelna bias DAC steps into the replica

.include ../spice/lna_core.spice
.include offcore.spice
.include iref_sink.spice
.param mc_mm_switch=1
.param band=0
.param b4=0 b3=0 b2=0 b1=0 b0=0

* Supply and reference sink
vdd vdd 0 {vdd}
xiref iref 0 iref_sink

* Code, half cell and power-down through their drivers
vcode4 code4_source 0 {vdd*b4}
vcode3 code3_source 0 {vdd*b3}
vcode2 code2_source 0 {vdd*b2}
vcode1 code1_source 0 {vdd*b1}
vcode0 code0_source 0 {vdd*b0}
vhalf half_source 0 0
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
* The replica current is read through a source where the core's pins join.
xcore vdd 0 rfin rfs rfout iref pd code4 code3 code2 code1 code0 half band vb vb vrep drep filt gref lna_core
vreplica vdd vrep 0
xfilter 0 vb filt pd bias_filter
rantenna antenna 0 50
xoffcore antenna rfin rfs 0 offcore_inductors
cnext rfout 0 150f

.control
set num_threads=1
let replica = vector(32)

* Step through every code with the half cell off
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam b4=$&b4
  alterparam b3=$&b3
  alterparam b2=$&b2
  alterparam b1=$&b1
  alterparam b0=$&b0
  reset
  op
  let replica[code] = i(vreplica)
  let replica_ua = 1e6*i(vreplica)
  echo "code = $&code"
  print replica_ua
  let code = code + 1
end

* Normalise each step to the mean step over the range
let lsb = (replica[31] - replica[0])/31
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = (replica[k+1] - replica[k])/lsb
  let k = k + 1
end

* Find the step farthest from one LSB, over the carries and over every code
let carry_worst_lsb = 1
let dnl_worst_lsb = 0
let k = 0
while k < 31
  let deviation = abs(steps[k] - 1)
  if deviation > dnl_worst_lsb
    let dnl_worst_lsb = deviation
  end
  if k - 2*floor(k/2) = 1
    if deviation > abs(carry_worst_lsb - 1)
      let carry_worst_lsb = steps[k]
    end
  end
  let k = k + 1
end

* Compare the ends with the nominal 75 uA, 150 mV across R_rep at 27 C
let lsb_ua = 1e6*lsb
let range_low = replica[0]/75e-6
let range_high = replica[31]/75e-6
print lsb_ua range_low range_high dnl_worst_lsb carry_worst_lsb
.endc

.end
