emelna tracking probe currents at DREP

.param low=0 high=0 rail=0

* Supply and a copy of the DAC's reference diode at band 0, two units and
* a half cell behind the always-on switches, fed with the 10 uA of IREF
vdd vdd 0 {vdd}
iref gref 0 10u
xswr_0 sr 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswr_1 sr 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_0 gref gref sr vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmref_1 gref gref sr vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmrefh gref gref sr vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* One DAC unit behind its switch, its drain held well into saturation, as the
* measure of one step
xswu su 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmunit unit gref su vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
vunit unit 0 {vdd - 0.6}

* Probe controls, and DREP held at the target drop below the supply, where
* the search leaves the replica (rail 1 and 2 move it to VSS and VDD)
vlow probe_low 0 {vdd*low}
vhigh probe_high 0 {vdd*high}
blevel level 0 v = {rail} == 1 ? 0 : ({rail} == 2 ? {vdd} : {vdd} - 0.15*(temper + 273.15)/300.15)
vdrep drep level 0

xdut vdd 0 gref probe_low probe_high drep track_probe

.control
set num_threads=1
save i(vdrep) i(vunit)

* Make the results before the first operating point, so that every later plot sees them
let i_off_na = 0
let i_low_ua = 0
let i_high_ua = 0
let probe_ratio = 0
let step_ua = 0
let probe_low_steps = 0
let probe_high_steps = 0
let i_low_off_na = 0
let i_high_off_na = 0

* Measure both probes off, then each probe on in turn
op
let i_off_na = 1e9*i(vdrep)
let step_ua = 1e6*i(vunit)
alterparam low=1
reset
op
let i_low_ua = 1e6*i(vdrep)
alterparam low=0
alterparam high=1
reset
op
let i_high_ua = -1e6*i(vdrep)
let probe_ratio = i_high_ua/i_low_ua
let probe_low_steps = i_low_ua/step_ua
let probe_high_steps = i_high_ua/step_ua
echo "step_ua = $&step_ua"
echo "probe_low_steps = $&probe_low_steps"
echo "probe_high_steps = $&probe_high_steps"
echo "i_low_ua = $&i_low_ua"
echo "i_high_ua = $&i_high_ua"
echo "probe_ratio = $&probe_ratio"
echo "i_off_na = $&i_off_na"

* Separate the probes' leakage by holding DREP at each rail in turn, which
* puts the whole supply across one probe and nothing across the other
alterparam high=0
alterparam rail=1
reset
op
let i_low_off_na = 1e9*i(vdrep)
alterparam rail=2
reset
op
let i_high_off_na = -1e9*i(vdrep)
echo "i_low_off_na = $&i_low_off_na"
echo "i_high_off_na = $&i_high_off_na"
.endc

.end
