* Off-core gate and source inductors

* Gate and wiring resistance of the input loop, which the capacitance-only
* extraction cannot show. It is estimated from the drawn core and placed in
* series at RFIN, where in the series input loop it acts nearly as at the gate.
.param r_input_loop=4.4

* Each inductor has a Q of 15 at 2.4 GHz. Lg centres the input match in the band,
* and Ls sets the real part of the input, gm*Ls/Cgs, near 50 ohm.
.param l_gate=7.7n
.param l_source=1.9n
.subckt offcore_inductors ANTENNA RFIN RFS VSS
rlg ANTENNA lg_mid {2*3.14159265*2.4e9*l_gate/15}
llg lg_mid lg_end {l_gate}
rinput_loop lg_end RFIN {r_input_loop}
lls RFS ls_mid {l_source}
rls ls_mid VSS {2*3.14159265*2.4e9*l_source/15}
.ends
