rf resistor divider, noise
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Ra in out 25
Rb out 0 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 1 2.4G 2.4G
wrdata rf_divider_total.txt onoise_spectrum inoise_spectrum
alter rsrc noisy=0
noise v(out) vsrc lin 1 2.4G 2.4G
wrdata rf_divider_quiet.txt onoise_spectrum inoise_spectrum
.endc
.end
