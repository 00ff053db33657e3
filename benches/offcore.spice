* Off-core gate and source inductors of both boards

* Gate and wiring resistance of the input loop, which the capacitance-only
* extraction cannot show. It is estimated from the drawn core and placed in
* series at RFIN, where in the series input loop it acts nearly as at the gate.
.param r_input_loop=4.6

* 2.4 GHz board (BAND low): each inductor has a Q of 15 at 2.4 GHz. Lg centres
* the input match in the band, and Ls sets the real part of the input,
* gm*Ls/Cgs, near 50 ohm.
.param l_gate=7.7n
.param l_source=1.9n

* Sub-GHz board (BAND high): each inductor has a Q of 15 at 900 MHz. Lg resonates
* the gate's own capacitance near 900 MHz with no capacitor added at the gate,
* and its loss already gives much of the real part, so Ls is small. Both were
* chosen on the extracted core by rf runs at every corner with Lg from 56 to
* 72 nH and Ls of 0.3 and 0.6 nH: 58 nH puts the worst S11 from 863 to 928 MHz
* at -12.3 dB (ff_hot), and Ls of 0.3 nH reads a little less noise than 0.6 nH.
.param l_gate_subghz=58n
.param l_source_subghz=0.3n

* The board of the band setting that the bench selects with band (0 by default)
.param band=0
.subckt offcore_inductors ANTENNA RFIN RFS VSS
.param lg={band > 0.5 ? l_gate_subghz : l_gate}
.param ls={band > 0.5 ? l_source_subghz : l_source}
.param f_q={band > 0.5 ? 900e6 : 2.4e9}
rlg ANTENNA lg_mid {2*3.14159265*f_q*lg/15}
llg lg_mid lg_end {lg}
rinput_loop lg_end RFIN {r_input_loop}
lls RFS ls_mid {ls}
rls ls_mid VSS {2*3.14159265*f_q*ls/15}
.ends
