rf matched pad, voltage ratio 2, noise
.param pad_dtemp=0

Vsrc src 0 dc 0 ac 1
Rsrc src p1 50

* Offset the pad with dtemp, because ngspice-45 takes a resistor with an instance temp 27 K hotter in .noise
R1 p1 mid {50/3} dtemp={pad_dtemp}
R2 mid 0 {200/3} dtemp={pad_dtemp}
R3 mid p2 {50/3} dtemp={pad_dtemp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p2) vsrc lin 1 2.4G 2.4G
wrdata rf_pad_total.txt onoise_spectrum inoise_spectrum
alter rsrc noisy=0
noise v(p2) vsrc lin 1 2.4G 2.4G
wrdata rf_pad_quiet.txt onoise_spectrum inoise_spectrum
.endc
.end
