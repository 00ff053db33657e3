emelna macro through one search, logic as transistors

.include offcore.spice
.include iref_sink.spice

* Bench settings
* The search starts soon after power-down, because every microsecond of this
* run costs about half a minute: the first decision comes 2.7 us after PD
* falls, when the bias filter has settled, and the tone 1.5 us after DONE.
.param vdd=1.2 emf=2m rtgt=1k
.param band=0
.param frf=2.4e9
.param t_pd=0.3u t_en=1u t_tone=20n t_tone2=10.4u
.csparam frf={frf}
.csparam t_tone2={t_tone2}
.csparam t_tone={t_tone}

* Supply and the 2.4 GHz band strap
vdd vdd 0 {vdd}
vband band 0 0

* Antenna, the board's Lg and Ls with Q of 15, next stage
vcarrier carrier 0 sin(0 1 {frf})
venvelope envelope 0 pwl(0 0 {t_tone2} 0 {t_tone2+1n} 1 {t_tone2+t_tone} 1)
bantenna emf 0 v = {emf}*v(carrier)*v(envelope)
rantenna emf antenna 50
xboard antenna rfin rfs 0 offcore_inductors
cnext rfout 0 150f

* Reference current and PTAT target, through their source impedances
xiref iref 0 iref_sink
btarget target_source 0 v = v(vdd) - 0.15*(temper + 273.15)/300.15
rtarget target_source vtgt {rtgt}

* Clock, enable and power-down with real edges, tracking off
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 200
vpd pd_source 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+2n} 0)
rpd pd_source pd 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren en_source en 1k
vtrack track 0 0

* Loads on the digital outputs
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cdone done 0 10f

xdut vdd 0 rfin rfs rfout iref vtgt clk en pd track band code4 code3 code2 code1 code0 done emelna_macro

* Products for the DFT of the output
bcosine out_cosine 0 v = v(rfout)*cos(2*3.14159265*frf*time)
bsine out_sine 0 v = v(rfout)*sin(2*3.14159265*frf*time)
bemf_cosine emf_cosine 0 v = v(emf)*cos(2*3.14159265*frf*time)
bemf_sine emf_sine 0 v = v(emf)*sin(2*3.14159265*frf*time)

* KLU, because the logic's cells and their wiring make a large sparse matrix
.options method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
save vdd i(vdd) emf rfout en done code4 code3 code2 code1 code0 out_cosine out_sine emf_cosine emf_sine

* Capped at 5 ns as calib is, for the logic's edges, and ended with the tone
let t_end = t_tone2 + t_tone
tran 1n $&t_end 0 5n

* Gain of the tone over whole cycles in its last 10 ns, with the output's DC
* taken out of the sums as in calib
let carrier_cosine = cos(2*3.14159265*frf*time)
let carrier_sine = sin(2*3.14159265*frf*time)
let dft_window = floor(1e-8*frf)/frf
let cal_end = t_tone2 + t_tone
let cal_start = cal_end - dft_window
meas tran cos_cal integ v(out_cosine) from=$&cal_start to=$&cal_end
meas tran sin_cal integ v(out_sine) from=$&cal_start to=$&cal_end
meas tran emf_cos_cal integ v(emf_cosine) from=$&cal_start to=$&cal_end
meas tran emf_sin_cal integ v(emf_sine) from=$&cal_start to=$&cal_end
meas tran out_dc_cal avg v(rfout) from=$&cal_start to=$&cal_end
meas tran carrier_cos_cal integ v(carrier_cosine) from=$&cal_start to=$&cal_end
meas tran carrier_sin_cal integ v(carrier_sine) from=$&cal_start to=$&cal_end
let tone_cos_cal = cos_cal - out_dc_cal*carrier_cos_cal
let tone_sin_cal = sin_cal - out_dc_cal*carrier_sin_cal
let gain_db = 20*log10(2*sqrt(tone_cos_cal^2 + tone_sin_cal^2)/sqrt(emf_cos_cal^2 + emf_sin_cal^2))

* Code at reset and after the search, and the search time
meas tran supply find v(vdd) at=0.2u
let threshold = supply/2
meas tran en_time when v(en)=$&threshold rise=1
meas tran done_time when v(done)=$&threshold rise=1
let cal_time_us = 1e6*(done_time - en_time)
let code_sum = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/supply
meas tran reset_level find code_sum at=0.9u
let reset_code = floor(reset_level + 0.5)
let code_time = t_tone2 - 0.1e-6
meas tran code_level find code_sum at=$&code_time
let final_code = floor(code_level + 0.5)

* Supply power over one clock period before the tone
let power_start = t_tone2 - 1.1e-6
let power_end = t_tone2 - 0.1e-6
let supply_power = -v(vdd)*i(vdd)
meas tran power_avg avg supply_power from=$&power_start to=$&power_end
let power_mw = 1000*power_avg

echo "gain_db = $&gain_db"
echo "cal_time_us = $&cal_time_us"
echo "reset_code = $&reset_code"
echo "final_code = $&final_code"
echo "power_mw = $&power_mw"

rusage time
rusage trantime
.endc

.end
