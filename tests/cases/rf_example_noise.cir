emelna rf example, noise
.include rf_example_dut.spice

Vdd vdd 0 {vdd}
X1 ant out vdd rf_example_dut

* antenna source, output open
Vsrc src 0 dc 0 ac 1
Rsrc src ant 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 1 2.4G 2.4G
wrdata rf_noise_total.txt onoise_spectrum inoise_spectrum
alter rsrc noisy=0
noise v(out) vsrc lin 1 2.4G 2.4G
wrdata rf_noise_quiet.txt onoise_spectrum inoise_spectrum
.endc
.end
