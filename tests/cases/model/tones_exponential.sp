emelna model two tones at the gate of a pure exponential

* Two tones of 2 mV each reach the gate through the large C_dc. The load is a
* resistor alone, so the output is the drain current of I0*exp(V/(n*U_T)).
.temp 27
.model emelna emelna_lna
vdd vdd 0 1.2
vtone_a rfin tone_b dc 0 sin(0 2m 2.40G)
vtone_b tone_b 0 dc 0 sin(0 2m 2.41G)
nlna rfin 0 rfout vdd 0 emelna code=10 mirror=1 i_base=40u i_lsb=2.5u ratio=8 n=1.5 i0=1n
+ r_bias=10k c_dc=1u c_gs=1e-21 c_gd=0 c_dm=0 r_d=250 c_out=0 g_out=0

.options reltol=1e-7 abstol=1e-15 vntol=1e-10 method=gear
.control
set num_threads=1
pre_osdi @OSDI@
tran 2p 110n 10n 2p
linearize v(rfout)
set wr_singlescale
wrdata tones.txt v(rfout)
.endc
.end
