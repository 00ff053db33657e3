* strongarm input-referred offset

.param mc_mm_switch=1

* Tighten reltol, because at the default the time-step error alone moved the trip
* by several mV.
.options reltol=1e-4

* set the ramp limits of the pass, differential volts
.param lo=-8m hi=8m steps=20

* drive a 1 MHz clock with 2 ns edges through 500 ohm
vdd vdd 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 500

* drive both inputs ideally about the target common mode
bcm cm 0 v={vdd} - 0.15*(temper + 273.15)/300.15
vramp ramp 0 pwl(0 {lo} 0.5u {lo} {0.5u + steps*1u} {hi})
ep inp cm ramp 0 0.5
en inn cm ramp 0 -0.5

xdut vdd 0 clk inp inn cmp strongarm

* load the output with a logic input and its wiring
xload_n cmp_b cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_p cmp_b cmp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire cmp 0 10f

* Decision n falls at 0.5 us + n us, with the ramp at lo + n*(hi - lo)/steps. CMP is
* sampled 20 ns before the next rising clock edge, where the logic takes it, and the
* samples must rise exactly once.
.control
set num_threads=1

* run the coarse pass, 0.8 mV a cycle over +-8 mV
tran 1u 21u 0.98u 1n
linearize v(cmp) v(vdd)
let bits = v(cmp) gt v(vdd)[0]/2
let last = length(bits) - 1
let transitions = floor(mean(abs(bits[1,last] - bits[0,last-1]))*last + 0.5)
let first = floor(length(bits)*(1 - mean(bits)) + 0.5)
let step = 16m/20
let trip = -8m + first*step - step/2
echo "coarse pass: $&transitions transitions, first high decision $&first"

if transitions eq 1 and bits[0] eq 0
  let lo_fine = trip - 0.6m
  let hi_fine = trip + 0.6m
  set lo_fine = "$&lo_fine"
  set hi_fine = "$&hi_fine"

  * run the fine pass, 0.05 mV a cycle over 1.2 mV around the coarse trip
  alterparam lo = $lo_fine
  alterparam hi = $hi_fine
  alterparam steps = 24
  reset
  tran 1u 25u 0.98u 1n
  linearize v(cmp) v(vdd)
  let bits = v(cmp) gt v(vdd)[0]/2
  let last = length(bits) - 1
  let transitions = floor(mean(abs(bits[1,last] - bits[0,last-1]))*last + 0.5)
  let first = floor(length(bits)*(1 - mean(bits)) + 0.5)
  let step = 1.2m/24
  echo "fine pass: $&transitions transitions, first high decision $&first"

  if transitions eq 1 and bits[0] eq 0
    let offset_mv = ($lo_fine + first*step - step/2)*1000
    let offset_abs_mv = abs(offset_mv)
    print offset_mv offset_abs_mv
  else
    echo "no single trip inside the fine window"
  end
else
  echo "no single trip inside +-8 mV"
end
.endc

.end
