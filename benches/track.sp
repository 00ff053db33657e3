emelna tracking run, whole circuit with the search logic

.include ../spice/emelna_core.spice
.include offcore.spice
.include iref_sink.spice
.include search_logic.spice

* Bench settings
.param vdd=1.2 emf=2m rtgt=1k
* Band setting: 0 for 2.4 GHz, 1 for the sub-GHz board and its tone at 915 MHz
.param band=0
.param frf={band > 0.5 ? 915e6 : 2.4e9}
.param t_pd=0.5u t_en=3.1u t_step=46.5u t_track_off=90.5u t_tone=95u t_tone_length=20n
.param t_en_off=95.1u t_en_again=99.1u t_stop=108u t_max=5n
.csparam frf={frf}
.csparam t_step={t_step}
.csparam t_tone={t_tone}
.csparam t_tone_length={t_tone_length}
.csparam t_stop={t_stop}
.csparam t_max={t_max}

* Supply
vdd vdd 0 {vdd}

* Band strap, held through the run
vband band 0 {band*vdd}

* Antenna, the band's off-core Lg and Ls with Q of 15, next stage
vcarrier carrier 0 sin(0 1 {frf})
venvelope envelope 0 pwl(0 0 {t_tone} 0 {t_tone+1n} 1 {t_tone+t_tone_length} 1 {t_tone+t_tone_length+1n} 0)
bantenna emf 0 v = {emf}*v(carrier)*v(envelope)

* Breakpoints every 20 ps from just before the tone to its end, so that the
* tone is sampled finely whatever step the slow part of the run has reached
vfine fine 0 pulse(0 1 {t_tone-1n} 5p 5p 5p 20p {ceil((t_tone_length+1n)/20p)})
rfine fine 0 1meg
rantenna emf antenna 50
xboard antenna rfin rfs 0 offcore_inductors
cnext rfout 0 150f

* Reference sink and a PTAT target that steps across the temperature range
* ngspice holds one temperature through a transient, so the change of die
* temperature is emulated by the target alone. The search runs at the target
* of the far end of the range, 70 C for corners at or below 27 C and 0 C above.
xiref iref 0 iref_sink
vstep step 0 pwl(0 0 {t_step} 0 {t_step+100n} 1)
btarget target_source 0 v = v(vdd) - 0.15*((temper <= 27 ? 70 : 0) + 273.15
+ + v(step)*(temper - (temper <= 27 ? 70 : 0)))/300.15
rtarget target_source vtgt {rtgt}

* Clock, enable, power-down and tracking with real edges
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_source clk 200
vpd pd_source 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+2n} 0)
rpd pd_source pd 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd} {t_en_off} {vdd} {t_en_off+2n} 0
+ {t_en_again} 0 {t_en_again+2n} {vdd})
ren en_source en 1k
* TRACK falls half a period before the slot at 91 us, once tracking has
* settled, so that no check edge races it and every reading comes after it
vtrack track_source 0 pwl(0 {vdd} {t_track_off} {vdd} {t_track_off+2n} 0)
rtrack track_source track 1k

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
save vdd emf rfout vtgt xdut.drep xdut.vb xdut.xcore.g done probe_low probe_high code4 code3 code2 code1 code0 out_cosine out_sine emf_cosine emf_sine
* The step is capped only to keep the logic's edges resolved; the tone's own
* truncation error sets the fine steps inside it.
tran 1n $&t_stop 0 $&t_max

* The bare carrier on the run's own time points, for taking the output's DC out
* of the sums below. Computed here rather than by sources in the circuit, which
* gives the same sums and took a third of a calib run's time.
let carrier_cosine = cos(2*3.14159265*frf*time)
let carrier_sine = sin(2*3.14159265*frf*time)

* Instants of the run
let t_tracked = t_tone - 0.6e-6
let t_quiet = t_tone - 0.51e-6
let t_reference = t_stop - 0.3e-6
let t_before_tone = t_tone - 10e-9

* Code through the run
meas tran supply find v(vdd) at=1u
let code_sum = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/supply
meas tran far_level find code_sum at=12.5u
let code_far = floor(far_level + 0.5)
meas tran tracked_level find code_sum at=$&t_tracked
let code_tracked = floor(tracked_level + 0.5)
meas tran reference_level find code_sum at=$&t_reference
let code_reference = floor(reference_level + 0.5)
let code_error = abs(code_tracked - code_reference)

* Code movement during the checks at the steady far target, and after the step
let code_speed = abs(deriv(code_sum))
meas tran hold_movement integ code_speed from=12.5u to=$&t_step
let hold_changes = floor(hold_movement + 0.5)
meas tran track_movement integ code_speed from=$&t_step to=$&t_tracked
let track_moves = floor(track_movement + 0.5)

* Main gate during the steady checks
meas tran gate_high max v(xdut.xcore.g) from=20u to=$&t_step
meas tran gate_low min v(xdut.xcore.g) from=20u to=$&t_step
let gate_step_mv = 1000*(gate_high - gate_low)

* Drop error after tracking, with the probes off
meas tran target_end find v(vtgt) at=$&t_quiet
meas tran drop_end find v(xdut.drep) at=$&t_quiet
let drop_error_mv = 1000*abs(target_end - drop_end)

* Gain of the tone after tracking, over whole cycles in its last 10 ns
let dft_window = floor(1e-8*frf)/frf
let tone_end = t_tone + t_tone_length
let tone_start = tone_end - dft_window
meas tran cos_cal integ v(out_cosine) from=$&tone_start to=$&tone_end
meas tran sin_cal integ v(out_sine) from=$&tone_start to=$&tone_end
meas tran emf_cos_cal integ v(emf_cosine) from=$&tone_start to=$&tone_end
meas tran emf_sin_cal integ v(emf_sine) from=$&tone_start to=$&tone_end
* Take the output's DC out of the sums, as calib does
meas tran out_dc_cal avg v(rfout) from=$&tone_start to=$&tone_end
meas tran carrier_cos_cal integ v(carrier_cosine) from=$&tone_start to=$&tone_end
meas tran carrier_sin_cal integ v(carrier_sine) from=$&tone_start to=$&tone_end
let tone_cos_cal = cos_cal - out_dc_cal*carrier_cos_cal
let tone_sin_cal = sin_cal - out_dc_cal*carrier_sin_cal
let gain_db = 20*log10(2*sqrt(tone_cos_cal^2 + tone_sin_cal^2)/sqrt(emf_cos_cal^2 + emf_sin_cal^2))
meas tran gate_tone find v(xdut.xcore.g) at=$&t_before_tone
meas tran vb_tone find v(xdut.vb) at=$&t_before_tone
let gate_offset_mv = 1000*(gate_tone - vb_tone)

echo "code_far = $&code_far"
echo "code_tracked = $&code_tracked"
echo "code_reference = $&code_reference"
echo "code_error = $&code_error"
echo "hold_changes = $&hold_changes"
echo "track_moves = $&track_moves"
echo "gate_step_mv = $&gate_step_mv"
echo "drop_error_mv = $&drop_error_mv"
echo "gain_db = $&gain_db"
echo "gate_offset_mv = $&gate_offset_mv"

* Report the simulator's own time
rusage time
rusage trantime
.endc
.end
