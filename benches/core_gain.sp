emelna core small-signal gain at the reset code

.include ../spice/lna_core.spice
.include offcore.spice
.include iref_sink.spice
.param vdd=1.2 frf=2.4e9
.param band=0

* Supply, reference sink and the reset code 10000 with the half cell off
vdd vdd 0 {vdd}
xiref iref 0 iref_sink
vpd pd 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vhalf half 0 0
* The 2.4 GHz setting unless a row sets band = 1
vband band 0 {band*vdd}

* Core with its pins joined as one level up
xcore vdd 0 rfin rfs rfout iref pd code4 code3 code2 code1 code0 half band vb vb vdd drep filt gref lna_core

* Bias filter of the level above, as its nominal resistor and capacitor
rfilter vb filt 28k
cfilter filt 0 3.6p

* Antenna, off-core inductors and next stage
vsource emf 0 dc 0 ac 1
rantenna emf antenna 50
xboard antenna rfin rfs 0 offcore_inductors
cnext rfout 0 150f

.control
set num_threads=1
ac lin 1 2.4G 2.4G

* Gain from half the source EMF to the output
let core_gain_db = 20*log10(2*abs(v(rfout)))
print core_gain_db
.endc
.end
