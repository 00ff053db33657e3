emelna_sar co-simulation smoke test

* Stimuli with 2 ns edges, 1.2 V logic
vclk clk 0 pulse(0 1.2 0 2n 2n 498n 1u)
vpd pd 0 pwl(0 1.2 0.5u 1.2 0.502u 0)
ven en 0 pwl(0 0 3.1u 0 3.102u 1.2)
vtrack track 0 0

* Bridges into the logic
ain [clk en pd track cmp_level] [clk_d en_d pd_d track_d cmp_d] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* Search logic, bit order as in the wrapper
asearch [clk_d en_d pd_d track_d cmp_d] [code4_d code3_d code2_d code1_d code0_d done_d half_d strobe_d
+ probe_low_d probe_high_d] search_logic
.model search_logic d_cosim(simulation="build/cosim/emelna_sar_cosim.so" delay=1n)

* Bridges out of the logic
aout [code4_d code3_d code2_d code1_d code0_d done_d half_d strobe_d] [code4 code3 code2 code1 code0 done half strobe]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=2n t_fall=2n)

* Replica drop against the code, piecewise linear, and a fixed target
bcode code 0 v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / 1.2
bdrop drop 0 v = pwl(v(code), 0, 0.06, 16, 0.13, 31, 0.21)
vtarget target 0 0.15

* Compare continuously, latch on the falling strobe
acompare [%vd(drop target)] [over] compare_zero
.model compare_zero adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
ainvert strobe_d strobe_n clock_invert
.model clock_invert d_inverter(rise_delay=100p fall_delay=100p input_load=1f)
alatch over strobe_n NULL NULL cmp_q NULL decision
.model decision d_dff(clk_delay=300p set_delay=300p reset_delay=300p rise_delay=100p fall_delay=100p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f)
aback [cmp_q] [cmp_level] logic_out

.control
set num_threads=1
save code done half en strobe
tran 2n 14u

* Read the code before and after the search
meas tran code_reset find v(code) at=3.05u
meas tran code_final find v(code) at=13.5u
meas tran done_level find v(done) at=13.5u
meas tran half_level find v(half) at=13.5u
meas tran en_time when v(en)=0.6 rise=1
meas tran done_time when v(done)=0.6 rise=1

* Count the falling strobes, which only the search may cause
let strobe_low = v(strobe) lt 0.6
let strobe_falls = 0
let index = 1
while index < length(strobe_low)
  if strobe_low[index] > strobe_low[index - 1]
    let strobe_falls = strobe_falls + 1
  end
  let index = index + 1
end

* Print figures
let reset_code = floor(code_reset + 0.5)
let final_code = floor(code_final + 0.5)
let final_done = floor(done_level / 1.2 + 0.5)
let final_half = floor(half_level / 1.2 + 0.5)
let done_time_us = done_time * 1e6
let done_delay_us = (done_time - en_time) * 1e6
echo "reset_code = $&reset_code"
echo "final_code = $&final_code"
echo "final_done = $&final_done"
echo "final_half = $&final_half"
echo "done_time_us = $&done_time_us"
echo "done_delay_us = $&done_delay_us"
echo "strobe_falls = $&strobe_falls"
quit
.endc

.end
