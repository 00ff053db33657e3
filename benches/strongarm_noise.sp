emelna comparator input-referred noise from .noise

.include ../spice/lna_core.spice
.include offcore.spice
.include iref_sink.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0 bh=1 low=0 high=0
.param band=0
.param vgp=1 vgn=1 vdp=1 vdn=1 vtail=0.4 vxp=1.2 vxn=1.2

* Supply, reference sink and target
vdd vdd 0 {vdd}
xiref iref 0 iref_sink
btarget drop_target 0 v = 0.15*(temper + 273.15)/300.15
bvtgt vtgt 0 v = v(vdd) - 0.15*(temper + 273.15)/300.15
bkelvin die_kelvin 0 v = temper + 273.15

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
rantenna antenna 0 50
xoffcore antenna rfin rfs 0 offcore_inductors
cnext rfout 0 150f

* Comparator in its sampling phase on D_rep, VTGT ideal
vsense drep sense_rep dc 0 ac 1
xsample_rep vdd 0 vdd vtgt sense_rep cmp_rep strongarm

* Comparator in its sampling phase with both inputs on ideal sources
vsense_ideal vtgt sense_ideal dc 0 ac 1
xsample_ideal vdd 0 vdd vtgt sense_ideal cmp_ideal strongarm

* Comparator that decides once at 0.5 us, D_rep side 0.1 mV above VTGT
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 500
vover over vtgt 0.1m
xdecide vdd 0 clk vtgt over cmp_decide strongarm

* Comparator held in its decision with every pair terminal forced to the level
* that the deciding copy passes through halfway into integration, gates after
* the kickback included. Sources on the inner nodes hold the regenerative latch
* at that point, so the .op exists. They reach the schematic's net names, so a
* drawn strongarm must label gp, gn, dp, dn, tail, xp and xn in its top cell.
xfrozen vdd 0 0 vtgt vtgt cmp_frozen strongarm
vgate_p gate_p 0 {vgp}
vgate_n gate_n 0 {vgn}
vdiff diff 0 dc 0 ac 1
egp xfrozen.gp gate_p diff 0 0.5
egn xfrozen.gn gate_n diff 0 -0.5
vtail xfrozen.tail 0 {vtail}
vxp xfrozen.xp 0 {vxp}
vxn xfrozen.xn 0 {vxn}
vdp xfrozen.dp 0 {vdp}
vdn xfrozen.dn 0 {vdn}
hdp pair_p 0 vdp 1
hdn pair_n 0 vdn 1

* One unit of R_rep alone, to show that the kit's poly resistors make noise
xrunit runit 0 0 sky130_fd_pr__res_high_po w=5.73 l=3.1
irunit 0 runit dc 1u ac 1

.control
set num_threads=1

* Integrate the noise spectra from 1 kHz, about 60 checks apart. Flicker above
* that is counted in full although it moves both decisions of a check together.
* At tt a start at 10 Hz or at 100 kHz moved the total by less than 3%.
set fstart = 1k
set fstop = 10G

* Vectors made before the first operating point stay visible in every later plot
let drops = vector(32)
let target = 0
let kelvin = 300
let code = 0
let drop_code = 0
let drop_next = 0
let step_mv = 0
let target_mv = 0
let t_start = 0
let t_end = 0
let t_int = 0
let t_int_ns = 0
let r_unit = 0
let resistor_ratio = 0
let pair_v2 = 0
let noise_pair_mv = 0
let noise_sample_mv = 0
let rep_low_v2 = 0
let rep_high_v2 = 0
let noise_drep_mv = 0
let noise_mv = 0
let noise_steps = 0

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
  let target = v(drop_target)
  let kelvin = v(die_kelvin)
  let r_unit = v(runit)/1u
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
let step_mv = 1000*(drop_next - drop_code)
let target_mv = 1000*target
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
echo "held code $&code, step $&step_mv mV"

* Time the integration of the deciding copy. It starts when the pair begins to
* pull DP down after the kick of EVAL, and ends when DP - DN peaks, where the
* NMOS latch takes over and DP and DN run together again.
reset
tran 0.05n 0.62u 0.45u 0.05n
let dp_dn = v(xdecide.dp) - v(xdecide.dn)
meas tran start_at max_at v(xdecide.dp) from=0.5u to=0.6u
meas tran end_at max_at dp_dn from=0.5u to=0.6u
let t_start = start_at
let t_end = end_at
let t_int = t_end - t_start
let t_mid = (t_start + t_end)/2
meas tran level_gp find v(xdecide.gp) at=$&t_mid
meas tran level_gn find v(xdecide.gn) at=$&t_mid
meas tran level_dp find v(xdecide.dp) at=$&t_mid
meas tran level_dn find v(xdecide.dn) at=$&t_mid
meas tran level_tail find v(xdecide.tail) at=$&t_mid
meas tran level_xp find v(xdecide.xp) at=$&t_mid
meas tran level_xn find v(xdecide.xn) at=$&t_mid
let t_int_ns = 1e9*t_int
echo "integration from $&t_start s for $&t_int_ns ns"
set vgp = "$&level_gp"
set vgn = "$&level_gn"
set vdp = "$&level_dp"
set vdn = "$&level_dn"
set vtail = "$&level_tail"
set vxp = "$&level_xp"
set vxn = "$&level_xn"
alterparam vgp = $vgp
alterparam vgn = $vgn
alterparam vdp = $vdp
alterparam vdn = $vdn
alterparam vtail = $vtail
alterparam vxp = $vxp
alterparam vxn = $vxn

* Refer the pair's noise to its gates, weighted by the integration window
alterparam low=1
reset
op
noise v(pair_p, pair_n) vdiff dec 20 $fstart $fstop
setplot previous
let f = frequency
let n = length(f)
let x = pi*f*t_int
let window = (sin(x)/x)^2
let y = inoise_spectrum^2*window*f
let ln_f = ln(f)
let pair_v2 = mean((y[1,n-1] + y[0,n-2])/2*(ln_f[1,n-1] - ln_f[0,n-2]))*(n - 1)
let noise_pair_mv = 1000*sqrt(pair_v2)

* Sample both inputs from ideal sources, which leaves kT/C of each C_k
noise v(xsample_ideal.gp, xsample_ideal.gn) vsense_ideal dec 20 $fstart $fstop
let noise_sample_mv = 1000*onoise_total

* Sample D_rep with PROBE_LOW on, then with PROBE_HIGH on
noise v(xsample_rep.gn) vsense dec 20 $fstart $fstop
let rep_low_v2 = onoise_total^2
alterparam low=0
alterparam high=1
reset
op
noise v(xsample_rep.gn) vsense dec 20 $fstart $fstop
let rep_high_v2 = onoise_total^2

* Check that one unit of R_rep makes its thermal noise
noise v(runit) irunit dec 10 1k 10k
setplot previous
let resistor_ratio = onoise_spectrum[0]/sqrt(4*1.380649e-23*kelvin*r_unit)

* Keep what D_rep adds beyond the kT/C of its own side, because R_rep and the
* switch together sample to kT/C whatever their split.
let rep_v2 = rep_low_v2
if rep_high_v2 > rep_low_v2
  let rep_v2 = rep_high_v2
end
let excess_v2 = rep_v2 - (noise_sample_mv/1000)^2/2
if excess_v2 < 0
  let excess_v2 = 0
end
let noise_drep_mv = 1000*sqrt(excess_v2)
let noise_mv = sqrt(noise_pair_mv^2 + noise_sample_mv^2 + noise_drep_mv^2)
let noise_steps = noise_mv/step_mv

* Print the figures only from a run that found its window and noisy resistors
echo "estimate from .noise: comparator on its schematic, core as simulated in this run, no transient noise"
echo "code = $&code"
echo "t_int_ns = $&t_int_ns"
echo "resistor_ratio = $&resistor_ratio"
if t_int > 0 and resistor_ratio > 0.9 and resistor_ratio < 1.1
  echo "noise_pair_mv = $&noise_pair_mv"
  echo "noise_sample_mv = $&noise_sample_mv"
  echo "noise_drep_mv = $&noise_drep_mv"
  echo "noise_mv = $&noise_mv"
  echo "step_mv = $&step_mv"
  echo "target_mv = $&target_mv"
  echo "noise_steps = $&noise_steps"
else
  echo "no integration window or a poly resistor without noise, so no figure"
end
.endc

.end
