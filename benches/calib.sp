emelna calibration run, whole circuit with the search logic

.include ../spice/emelna_core.spice
.include offcore.spice
.include iref_sink.spice
.include search_logic.spice

* Bench settings
.param vdd=1.2 emf=2m rtgt=1k
* Band setting: 0 for 2.4 GHz, 1 for the sub-GHz board and its tone at 915 MHz
.param band=0
.param frf={band > 0.5 ? 915e6 : 2.4e9}
.param t_pd=2u t_en=4.6u t_tone1=4.2u t_tone2=15.7u t_tone=20n
* The search transient is written only on request (--at write_search=1)
.param write_search=0
.csparam write_search={write_search}
.csparam frf={frf}
.csparam t_tone1={t_tone1}
.csparam t_tone2={t_tone2}
.csparam t_tone={t_tone}
.csparam t_pd={t_pd}

* Supply
vdd vdd 0 {vdd}

* Band strap, held through the run
vband band 0 {band*vdd}

* Antenna, the band's off-core Lg and Ls with Q of 15, next stage
vcarrier carrier 0 sin(0 1 {frf})
venvelope envelope 0 pwl(0 0 {t_tone1} 0 {t_tone1+1n} 1 {t_tone1+t_tone} 1 {t_tone1+t_tone+1n} 0
+ {t_tone2} 0 {t_tone2+1n} 1 {t_tone2+t_tone} 1 {t_tone2+t_tone+1n} 0)
bantenna emf 0 v = {emf}*v(carrier)*v(envelope)
rantenna emf antenna 50
xboard antenna rfin rfs 0 offcore_inductors
cnext rfout 0 150f

* Reference current and PTAT target, through their source impedances
xiref iref 0 iref_sink
btarget target_source 0 v = v(vdd) - 0.15*(temper + 273.15)/300.15
rtarget target_source vtgt {rtgt}

* Clock, enable and power-down with real edges
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 200
vpd pd_source 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+2n} 0)
rpd pd_source pd 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren en_source en 1k
vtrack track 0 0

xdut vdd 0 rfin rfs rfout iref vtgt strobe pd code4 code3 code2 code1 code0 half band cmp probe_low probe_high emelna_core

* Search logic through d_cosim, from its power-down state
xlogic vdd clk en pd track cmp code4 code3 code2 code1 code0 done half strobe probe_low probe_high search_logic

* Products for the DFT of the output
bcosine out_cosine 0 v = v(rfout)*cos(2*3.14159265*frf*time)
bsine out_sine 0 v = v(rfout)*sin(2*3.14159265*frf*time)
bemf_cosine emf_cosine 0 v = v(emf)*cos(2*3.14159265*frf*time)
bemf_sine emf_sine 0 v = v(emf)*sin(2*3.14159265*frf*time)

.options method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save vdd i(vdd) emf rfout vtgt iref xdut.drep xdut.vb xdut.xcore.g en done code4 code3 code2 code1 code0 out_cosine out_sine emf_cosine emf_sine
* The step is capped at 5 ns only to keep the logic's edges resolved, as in
* track; the tones' own truncation error sets the fine steps inside them. A cap
* of 1 ns gave the same figures within 0.0002 dB at tt in half again the time.
tran 1n 15.8u 0 5n

* The bare carrier on the run's own time points, for taking the output's DC out
* of the sums below. Computed here rather than by sources in the circuit, which
* gives the same sums and took a third of a calib run's time.
let carrier_cosine = cos(2*3.14159265*frf*time)
let carrier_sine = sin(2*3.14159265*frf*time)

* Gain of each tone over whole cycles in its last 10 ns
let dft_window = floor(1e-8*frf)/frf
let uncal_end = t_tone1 + t_tone
let uncal_start = uncal_end - dft_window
let cal_end = t_tone2 + t_tone
let cal_start = cal_end - dft_window
meas tran cos_uncal integ v(out_cosine) from=$&uncal_start to=$&uncal_end
meas tran sin_uncal integ v(out_sine) from=$&uncal_start to=$&uncal_end
meas tran cos_cal integ v(out_cosine) from=$&cal_start to=$&cal_end
meas tran sin_cal integ v(out_sine) from=$&cal_start to=$&cal_end
meas tran emf_cos_uncal integ v(emf_cosine) from=$&uncal_start to=$&uncal_end
meas tran emf_sin_uncal integ v(emf_sine) from=$&uncal_start to=$&uncal_end
meas tran emf_cos_cal integ v(emf_cosine) from=$&cal_start to=$&cal_end
meas tran emf_sin_cal integ v(emf_sine) from=$&cal_start to=$&cal_end
* Take the output's DC out of each sum. RFOUT sits about 90 times above the
* tone, and a window edge that falls between time points leaks that DC into
* the sums by up to a few dB at 915 MHz.
meas tran out_dc_uncal avg v(rfout) from=$&uncal_start to=$&uncal_end
meas tran out_dc_cal avg v(rfout) from=$&cal_start to=$&cal_end
meas tran carrier_cos_uncal integ v(carrier_cosine) from=$&uncal_start to=$&uncal_end
meas tran carrier_sin_uncal integ v(carrier_sine) from=$&uncal_start to=$&uncal_end
meas tran carrier_cos_cal integ v(carrier_cosine) from=$&cal_start to=$&cal_end
meas tran carrier_sin_cal integ v(carrier_sine) from=$&cal_start to=$&cal_end
let tone_cos_uncal = cos_uncal - out_dc_uncal*carrier_cos_uncal
let tone_sin_uncal = sin_uncal - out_dc_uncal*carrier_sin_uncal
let tone_cos_cal = cos_cal - out_dc_cal*carrier_cos_cal
let tone_sin_cal = sin_cal - out_dc_cal*carrier_sin_cal
let gain_uncal_db = 20*log10(2*sqrt(tone_cos_uncal^2 + tone_sin_uncal^2)/sqrt(emf_cos_uncal^2 + emf_sin_uncal^2))
let gain_db = 20*log10(2*sqrt(tone_cos_cal^2 + tone_sin_cal^2)/sqrt(emf_cos_cal^2 + emf_sin_cal^2))

* Main gate against V_B before each tone
meas tran gate_uncal find v(xdut.xcore.g) at=4.19u
meas tran vb_uncal find v(xdut.vb) at=4.19u
meas tran gate_cal find v(xdut.xcore.g) at=15.69u
meas tran vb_cal find v(xdut.vb) at=15.69u
let gate_offset_uncal_mv = 1000*(gate_uncal - vb_uncal)
let gate_offset_mv = 1000*(gate_cal - vb_cal)
let offset_uncal = abs(gate_offset_uncal_mv)
let offset_cal = abs(gate_offset_mv)
let gate_offset_worst_mv = (offset_uncal + offset_cal + abs(offset_uncal - offset_cal))/2

* Code at reset, search time, code and drop error
meas tran supply find v(vdd) at=1u
let threshold = supply/2
meas tran en_time when v(en)=$&threshold rise=1
meas tran done_time when v(done)=$&threshold rise=1
let cal_time_us = 1e6*(done_time - en_time)
* Read the drop error 10 ns before the falling CLK edge that opens the
* comparator's sampling switches, the last quiet instant within 10 us of EN.
* Just after a rising edge, C_k is still drawing its charge from VTGT.
meas tran target_end find v(vtgt) at=13.99u
meas tran drop_end find v(xdut.drep) at=13.99u
let drop_error_mv = 1000*abs(target_end - drop_end)
let drop_target_mv = 1000*(supply - target_end)
let code_sum = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/supply
meas tran code_level find code_sum at=14.6u
let final_code = floor(code_level + 0.5)
meas tran reset_level find code_sum at=4.5u
let reset_code = floor(reset_level + 0.5)

* Supply power over one clock period after the search
let supply_power = -v(vdd)*i(vdd)
meas tran power_avg avg supply_power from=14.5u to=15.5u
let power_mw = 1000*power_avg

* Supply current and IREF pin over the last 0.5 us of power-down, and the inrush when PD falls
let supply_current = -i(vdd)
let pd_window_start = t_pd - 0.5e-6
meas tran pd_current avg supply_current from=$&pd_window_start to=$&t_pd
let pd_current_ua = 1e6*pd_current
let iref_pd_time = t_pd - 0.1e-6
meas tran iref_pd find v(iref) at=$&iref_pd_time
meas tran iref_on find v(iref) at=14.5u
meas tran reset_current avg supply_current from=4.4u to=4.5u
* The window closes before the first tone. Where the current never rises 10%
* above its settled value, the inrush lasts no time.
meas tran inrush_peak max supply_current from=$&t_pd to=4.1u
let inrush_peak_ma = 1000*inrush_peak
let inrush_limit = 1.1*reset_current
let over_time = (supply_current gt inrush_limit)*time
meas tran inrush_last max over_time from=$&t_pd to=4.1u
let inrush_excess = inrush_last - t_pd
let inrush_time_us = 1e6*(inrush_excess + abs(inrush_excess))/2

* Pins that the comparator would kick, with the strobe gated after the search
meas tran vtgt_high max v(vtgt) from=14.1u to=15.6u
meas tran vtgt_low min v(vtgt) from=14.1u to=15.6u
meas tran rfout_high max v(rfout) from=14.6u to=15.6u
meas tran rfout_low min v(rfout) from=14.6u to=15.6u
let vtgt_quiet_mv = 1000*(vtgt_high - vtgt_low)
let rfout_quiet_uv = 1e6*(rfout_high - rfout_low)

* Write the search transient for the datasheet's plot
if write_search > 0
  set wr_singlescale
  set wr_vecnames
  wrdata search.txt v(en) v(done) code_sum v(vtgt) v(xdut.drep)
end

echo "gain_db = $&gain_db"
echo "gain_uncal_db = $&gain_uncal_db"
echo "cal_time_us = $&cal_time_us"
echo "drop_error_mv = $&drop_error_mv"
echo "drop_target_mv = $&drop_target_mv"
echo "power_mw = $&power_mw"
echo "final_code = $&final_code"
echo "reset_code = $&reset_code"
echo "gate_offset_uncal_mv = $&gate_offset_uncal_mv"
echo "gate_offset_mv = $&gate_offset_mv"
echo "gate_offset_worst_mv = $&gate_offset_worst_mv"
echo "pd_current_ua = $&pd_current_ua"
echo "iref_pd_v = $&iref_pd"
echo "iref_on_v = $&iref_on"
echo "inrush_peak_ma = $&inrush_peak_ma"
echo "inrush_time_us = $&inrush_time_us"
echo "vtgt_quiet_mv = $&vtgt_quiet_mv"
echo "rfout_quiet_uv = $&rfout_quiet_uv"

* Report the simulator's own time
rusage time
rusage trantime
.endc
.end
