* strongarm decision time

* Tighten reltol, because at the default the time-step error alone moved a
* decision by several mV.
.options reltol=1e-4

* set the overdrive, which changes sign every cycle
.param overdrive=0.1m

vdd vdd 0 {vdd}

* drive a 1 MHz clock with 2 ns edges through 500 ohm
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 500

* hold the inputs about the target common mode
bcm cm 0 v={vdd} - 0.15*(temper + 273.15)/300.15
vsign sign 0 pulse({-overdrive} {overdrive} 10n 2n 2n 998n 2u)
ep inp cm sign 0 0.5
en inn cm sign 0 -0.5
xdut vdd 0 clk inp inn cmp strongarm

* load the output with a logic input and its wiring
xload_n cmp_b cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_p cmp_b cmp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire cmp 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(cmp)

* Run four decisions and keep the third (rising) and fourth (falling), after
* the latch and the hold capacitors have settled from the start.
tran 1n 4u 2.4u 1n
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
set half = "$&half"
set high = "$&high"
set low = "$&low"

* measure the falling clock edge to CMP past 90 % (rising) or 10 % (falling)
meas tran t_clock_rise when v(clk)=$half fall=1 td=2.4u
meas tran t_cmp_rise when v(cmp)=$high rise=1 td=2.4u
meas tran t_clock_fall when v(clk)=$half fall=1 td=3.4u
meas tran t_cmp_fall when v(cmp)=$low fall=1 td=3.4u
let decision_rise_ns = (t_cmp_rise - t_clock_rise)*1e9
let decision_fall_ns = (t_cmp_fall - t_clock_fall)*1e9
let decision_ns = decision_rise_ns
if decision_fall_ns gt decision_rise_ns
  let decision_ns = decision_fall_ns
end
print decision_rise_ns decision_fall_ns decision_ns
.endc

.end
