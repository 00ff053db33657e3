emelna tracking probes against the DAC step

.include ../spice/lna_core.spice
.include offcore.spice
.include iref_sink.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0 bh=1 low=0 high=0
.param band=0

* Supply and reference sink
vdd vdd 0 {vdd}
xiref iref 0 iref_sink

* Code, half cell, power-down and probes
vcode4 code4 0 {vdd*b4}
vcode3 code3 0 {vdd*b3}
vcode2 code2 0 {vdd*b2}
vcode1 code1 0 {vdd*b1}
vcode0 code0 0 {vdd*b0}
vhalf half 0 {vdd*bh}
* The 2.4 GHz setting unless a row sets band = 1
vband band 0 {band*vdd}
vpd pd 0 0
vlow probe_low 0 {vdd*low}
vhigh probe_high 0 {vdd*high}

* Core with its pins joined as one level up, bias filter and probes
xcore vdd 0 rfin rfs rfout iref pd code4 code3 code2 code1 code0 half band vb vb vdd drep filt gref lna_core
xfilter 0 vb filt pd bias_filter
xprobe vdd 0 gref probe_low probe_high drep track_probe
btarget target 0 v = 0.15*(temper + 273.15)/300.15
rantenna antenna 0 50
xoffcore antenna rfin rfs 0 offcore_inductors
cnext rfout 0 150f

.control
set num_threads=1

* Vectors made before the first operating point stay visible in every later plot
let drops = vector(32)
let target = 0
let code = 0
let drop_code = 0
let drop_next = 0
let step = 0
let drop_low = 0
let drop_high = 0
let step_mv = 0
let target_mv = 0
let probe_low_steps = 0
let probe_high_steps = 0

* Find the code whose drop with the half cell straddles the target
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b4 = floor($trial/16)
  let b3 = floor($trial/8) - 2*floor($trial/16)
  let b2 = floor($trial/4) - 2*floor($trial/8)
  let b1 = floor($trial/2) - 2*floor($trial/4)
  let b0 = $trial - 2*floor($trial/2)
  alterparam b4=$&b4
  alterparam b3=$&b3
  alterparam b2=$&b2
  alterparam b1=$&b1
  alterparam b0=$&b0
  reset
  op
  let drops[$trial] = v(vdd) - v(drep)
  let target = v(target)
end
let code = 0
let drop_code = drops[0]
foreach trial 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  if drops[$trial] < target
    let code = $trial
    let drop_code = drops[$trial]
  end
end
let drop_next = drops[1]
foreach trial 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if $trial = code + 1
    let drop_next = drops[$trial]
  end
end
let step = drop_next - drop_code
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

* Turn on each probe in turn at that code
alterparam low=1
reset
op
let drop_low = v(vdd) - v(drep)
alterparam low=0
alterparam high=1
reset
op
let drop_high = v(vdd) - v(drep)

* Express both shifts in DAC steps of the replica drop
let step_mv = 1000*step
let target_mv = 1000*target
let probe_low_steps = (drop_code - drop_low)/step
let probe_high_steps = (drop_high - drop_code)/step
echo "code = $&code"
echo "target_mv = $&target_mv"
echo "step_mv = $&step_mv"
echo "probe_low_steps = $&probe_low_steps"
echo "probe_high_steps = $&probe_high_steps"
.endc

.end
