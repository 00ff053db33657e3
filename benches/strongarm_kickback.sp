* strongarm kickback, decision time and supply current

* Tighten reltol, because at the default the time-step error alone moved the trip
* by several mV.
.options reltol=1e-4

* set the ramp limits of each copy, differential volts
.param lo_ref=-8m hi_ref=8m lo_low=-8m hi_low=8m lo_high=-8m hi_high=8m steps=20

* set the ends of the target source resistance range
.param rtgt_low=100 rtgt_high=20k

* set the overdrive of the decision-time copies
.param overdrive=0.1m

* supply each measured copy on its own
vdd vdd 0 {vdd}
vdd_hold vdd_hold 0 {vdd}
vdd_eval vdd_eval 0 {vdd}

* drive a 1 MHz clock with 2 ns edges through 500 ohm
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 500

* stop the clock high at 6.0 us and low at 6.5 us
bclk_hold clk_hold_src 0 v = time < 6.2u ? v(clk_src) : {vdd}
rclk_hold clk_hold_src clk_hold 500
bclk_eval clk_eval_src 0 v = time < 6.7u ? v(clk_src) : 0
rclk_eval clk_eval_src clk_eval 500

* follow the target common mode
bcm cm 0 v={vdd} - 0.15*(temper + 273.15)/300.15

* drive the reference copy from ideal sources
vramp_ref ramp_ref 0 pwl(0 {lo_ref} 0.5u {lo_ref} {0.5u + steps*1u} {hi_ref})
ep_ref inp_ref cm ramp_ref 0 0.5
en_ref inn_ref cm ramp_ref 0 -0.5
xref vdd 0 clk inp_ref inn_ref cmp_ref strongarm

* feed the low end through rtgt_low and 2.2 kohm of poly, with 30 fF of wiring
vramp_low ramp_low 0 pwl(0 {lo_low} 0.5u {lo_low} {0.5u + steps*1u} {hi_low})
ep_low tgt_low cm ramp_low 0 0.5
en_low rep_low cm ramp_low 0 -0.5
rtgt_low tgt_low inp_low {rtgt_low}
xrrep_low rep_low inn_low 0 sky130_fd_pr__res_high_po W=1.41 L=8.35
cwire_inp_low inp_low 0 30f
cwire_inn_low inn_low 0 30f
xlow vdd 0 clk inp_low inn_low cmp_low strongarm

* feed the high end through rtgt_high
vramp_high ramp_high 0 pwl(0 {lo_high} 0.5u {lo_high} {0.5u + steps*1u} {hi_high})
ep_high tgt_high cm ramp_high 0 0.5
en_high rep_high cm ramp_high 0 -0.5
rtgt_high tgt_high inp_high {rtgt_high}
xrrep_high rep_high inn_high 0 sky130_fd_pr__res_high_po W=1.41 L=8.35
cwire_inp_high inp_high 0 30f
cwire_inn_high inn_high 0 30f
xhigh vdd 0 clk inp_high inn_high cmp_high strongarm

* flip the input of the decision-time copies every cycle
vsign sign 0 pulse({-overdrive} {overdrive} 10n 2n 2n 998n 2u)
ep_dec inp_dec cm sign 0 0.5
en_dec inn_dec cm sign 0 -0.5
xhold vdd_hold 0 clk_hold inp_dec inn_dec cmp_hold strongarm
xeval vdd_eval 0 clk_eval inp_dec inn_dec cmp_eval strongarm

* load every output with a logic input and its wiring
xload_ref_n cmp_ref_b cmp_ref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_ref_p cmp_ref_b cmp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_ref cmp_ref 0 10f
xload_low_n cmp_low_b cmp_low 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_low_p cmp_low_b cmp_low vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_low cmp_low 0 10f
xload_high_n cmp_high_b cmp_high 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_high_p cmp_high_b cmp_high vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_high cmp_high 0 10f
xload_hold_n cmp_hold_b cmp_hold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_hold_p cmp_hold_b cmp_hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_hold cmp_hold 0 10f
xload_eval_n cmp_eval_b cmp_eval 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_eval_p cmp_eval_b cmp_eval vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_eval cmp_eval 0 10f

.control
set num_threads=1

* run the coarse pass, 0.8 mV a cycle over +-8 mV
tran 1u 21u 0.98u 1n
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
set half = "$&half"
set high = "$&high"
set low = "$&low"

* measure the falling clock edge to CMP past 90 % (rising) or 10 % (falling)
meas tran t_clock_rise when v(clk_hold)=$half fall=1 td=2.4u
meas tran t_cmp_rise when v(cmp_hold)=$high rise=1 td=2.4u
meas tran t_clock_fall when v(clk_hold)=$half fall=1 td=3.4u
meas tran t_cmp_fall when v(cmp_hold)=$low fall=1 td=3.4u
let decision_rise_ns = (t_cmp_rise - t_clock_rise)*1e9
let decision_fall_ns = (t_cmp_fall - t_clock_fall)*1e9
let decision_ns = decision_rise_ns
if decision_fall_ns gt decision_rise_ns
  let decision_ns = decision_fall_ns
end

* average the supply over four toggling cycles, then with the clock stopped
meas tran i_clocked avg i(vdd_hold) from=1u to=5u
meas tran i_stopped_high avg i(vdd_hold) from=16u to=20u
meas tran i_stopped_low avg i(vdd_eval) from=16u to=20u
let supply_ua = -i_clocked*1e6
let energy_pj = supply_ua*supply
let idle_high_na = -i_stopped_high*1e9
let idle_low_na = -i_stopped_low*1e9
print decision_rise_ns decision_fall_ns decision_ns supply_ua energy_pj idle_high_na idle_low_na

* Decision n falls at 0.5 us + n us. CMP is sampled 20 ns before the next rising clock
* edge, where the logic takes it, and the samples of each copy must rise exactly once.
linearize v(cmp_ref) v(cmp_low) v(cmp_high)
let last = length(v(cmp_ref)) - 1
let step = 16m/20
set valid = 1
foreach copy ref low high
  let bits = v(cmp_$copy) gt $half
  let transitions = floor(mean(abs(bits[1,last] - bits[0,last-1]))*last + 0.5)
  let first = floor(length(bits)*(1 - mean(bits)) + 0.5)
  let lo_fine = -8m + first*step - step/2 - 0.6m
  let hi_fine = lo_fine + 1.2m
  set lo_$copy = "$&lo_fine"
  set hi_$copy = "$&hi_fine"
  echo "coarse pass, $copy: $&transitions transitions, first high decision $&first"
  if transitions ne 1 or bits[0] ne 0
    set valid = 0
  end
end

if $valid eq 1
  * run the fine pass, 0.05 mV a cycle over 1.2 mV around each coarse trip
  alterparam lo_ref = $lo_ref
  alterparam hi_ref = $hi_ref
  alterparam lo_low = $lo_low
  alterparam hi_low = $hi_low
  alterparam lo_high = $lo_high
  alterparam hi_high = $hi_high
  alterparam steps = 24
  reset
  tran 1u 25u 0.98u 1n
  linearize v(cmp_ref) v(cmp_low) v(cmp_high)
  let last = length(v(cmp_ref)) - 1
  let step = 1.2m/24
  foreach copy ref low high
    let bits = v(cmp_$copy) gt $half
    let transitions = floor(mean(abs(bits[1,last] - bits[0,last-1]))*last + 0.5)
    let first = floor(length(bits)*(1 - mean(bits)) + 0.5)
    let first_$copy = first
    echo "fine pass, $copy: $&transitions transitions, first high decision $&first"
    if transitions ne 1 or bits[0] ne 0
      set valid = 0
    end
  end
  let trip_ref = ($lo_ref + first_ref*step - step/2)*1000
  let trip_low = ($lo_low + first_low*step - step/2)*1000
  let trip_high = ($lo_high + first_high*step - step/2)*1000
  let kickback_low_mv = trip_low - trip_ref
  let kickback_high_mv = trip_high - trip_ref
  let kickback_mv = abs(kickback_low_mv)
  if abs(kickback_high_mv) gt kickback_mv
    let kickback_mv = abs(kickback_high_mv)
  end
  if $valid eq 1
    print trip_ref trip_low trip_high kickback_low_mv kickback_high_mv kickback_mv
  else
    echo "no single trip inside a fine window"
  end
else
  echo "no single trip inside +-8 mV"
end
.endc

.end
