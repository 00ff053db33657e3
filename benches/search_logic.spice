* search_logic: emelna_sar through d_cosim, with bridges of real edges

* d_cosim drives every output low at the operating point, which would leave the
* comparator deciding with C_k cut off, so STROBE and CODE4 are held high until
* the logic's own outputs have reached their power-down levels.
.subckt search_logic VDD CLK EN PD TRACK CMP CODE4 CODE3 CODE2 CODE1 CODE0 DONE HALF STROBE PROBE_LOW PROBE_HIGH
alogic_in [CLK EN PD TRACK CMP] [clk_d en_d pd_d track_d cmp_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
asearch [clk_d en_d pd_d track_d cmp_d] [code4_d code3_d code2_d code1_d code0_d done_d half_d strobe_d probe_low_d probe_high_d] emelna_logic
.model emelna_logic d_cosim(simulation="$ROOT/build/cosim/emelna_sar_cosim.so" delay=1n)
alogic_out [code4_d code3_d code2_d code1_d code0_d done_d half_d strobe_d probe_low_d probe_high_d]
+ [code4_logic CODE3 CODE2 CODE1 CODE0 DONE HALF strobe_logic PROBE_LOW PROBE_HIGH] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=2n t_fall=2n)

* Start from the power-down state
bstrobe STROBE 0 v = time < 10n ? v(VDD) : v(strobe_logic)
bcode4 CODE4 0 v = time < 10n ? v(VDD) : v(code4_logic)
.ends
