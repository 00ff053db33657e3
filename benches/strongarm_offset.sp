* strongarm input-referred offset

.param mc_mm_switch=1
.options reltol=1e-4

* ramp limits of the current pass, differential volts
.param dlo=-8m dhi=8m steps=20

* supply and clock, 1 MHz with 2 ns edges through 500 ohm
vdd vdd 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 500

* ideal differential drive at the common mode of the target
bcm cm 0 v={vdd} - 0.15*(temper + 273.15)/300.15
vramp ramp 0 pwl(0 {dlo} 0.5u {dlo} {0.5u + steps*1u} {dhi})
ep inp cm ramp 0 0.5
en inn cm ramp 0 -0.5

xdut vdd 0 clk inp inn cmp strongarm

* next stage, a logic input and its wiring
xload_n cmp_b cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_p cmp_b cmp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire cmp 0 10f

.control
set num_threads=1

* coarse pass, 0.8 mV a cycle over +-8 mV
tran 1n 21u 0 1n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran t_coarse when v(cmp)=$half rise=1 td=1u
let n_coarse = floor((t_coarse - 0.5u)/1u)
let step_coarse = 16m/20
let trip_coarse = -8m + n_coarse*step_coarse - step_coarse/2
echo "coarse: decision $&n_coarse, trip near $&trip_coarse V"
let low_fine = trip_coarse - 0.6m
let high_fine = trip_coarse + 0.6m
set low_fine = "$&low_fine"
set high_fine = "$&high_fine"

* fine pass, 0.05 mV a cycle over 1.2 mV around the coarse trip
alterparam dlo = $low_fine
alterparam dhi = $high_fine
alterparam steps = 24
reset
tran 1n 25u 0 1n
meas tran t_fine when v(cmp)=$half rise=1 td=1u
let n_fine = floor((t_fine - 0.5u)/1u)
let step_fine = 1.2m/24
let offset_mv = ($low_fine + n_fine*step_fine - step_fine/2)*1000
let offset_abs_mv = abs(offset_mv)
echo "fine: decision $&n_fine of 24"
print offset_mv offset_abs_mv
.endc

.end
