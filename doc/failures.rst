Design failures
===============

Each entry gives what failed, why, and what was changed. Every run named is a
schematic run at the corner given. A scratch run is a plain ngspice deck of
the block outside signoff, and a bench name means ``signoff sim`` of that bench.

Cascode gate stack left no headroom
-----------------------------------

The first replica took V_C from a diode stack of M2C on a diode copy of M_b,
both at the replica's current density. At the typical corner and 1.2 V the
stack put V_C at 1.16 V, 40 mV under VDD, so the PMOS source of I_C sat in
triode and the stack could never work at 1.08 V. The lvt devices need about
0.57 V of gate voltage at this density, not the 0.45 V that the budget assumed.

The fix cascodes the bias device instead. M_b now has a copy of M2R (M2B) on
its drain, with the DAC current fed into the top of the pair, so M_b's drain
follows V_C exactly as the drains of M1 and M1R do. V_C comes from M2C on a
27 kohm resistor, which sets every M1-type drain near 0.21 V and V_C near
0.85 V at the typical corner. A scratch operating point at code 10000 showed
the drains of M1 and M1R 2 mV apart.

DAC units needed more gate voltage than the supply
--------------------------------------------------

In a scratch DC run at tt, a pfet_01v8 unit of 8/2 um drew only 4.9 uA with its gate at 0 V and its source
at 1.2 V, and needed 1.18 V of source-gate voltage for 2.5 uA at 1.08 V. The
standard-threshold PMOS has a high threshold at long channel lengths. The units
use pfet_01v8_lvt, which needs about 0.65 V.

Code switches could not turn on at the low supply
-------------------------------------------------

Switches between a unit group's drains and V_B see a source near 0.6 V. At
1.08 V an NMOS switch has under 0.5 V of gate drive and a PMOS switch under
0.6 V, which at the slow corner leaves the switch near its threshold. The
switches moved to the sources of the units: one pfet_01v8 of 2 um per unit,
with a full supply of gate drive. The reference, base and I_C units have
always-on copies, so every unit sees the same switch drop.

Transient gain read 2.7 dB high
-------------------------------

With ngspice's default step control, the DFT of a 20 ns tone gave 17.0 dB
where .ac and a run with a 2 ps step gave 14.3 dB, because the step inside the
tone was far too coarse for a 2.4 GHz carrier. A PULSE source meant to add
breakpoints inside the tones added none. The calib deck now runs with gear
integration, reltol = 1e-4 and trtol = 1, which reads within 0.05 dB of the
2 ps run while keeping long steps outside the tones.

Input device too large for the gain
-----------------------------------

With eight units of 67 um (10 um2 each) the stage gave about 12 dB at the
typical corner in a scratch .ac run of the stage with an ideal bias, because
the gate capacitance of 330 fF kept f_T near 5.6 GHz.
Units of 48 um (7.2 um2) give about 14.3 dB with the same current, at the cost
of about 18% more threshold mismatch between M1R and M1 than 10 um2 units
would have. The spread budget must carry that extra mismatch.

Main gate not settled before the first tone
-------------------------------------------

At the slow corners the main gate still sat 2.2 to 2.6 mV below V_B just
before the uncalibrated tone (signoff sim, calib at ss_cold and ss_hot, every
sample), against the 1 mV that the schedule allows. V_B itself had settled by
2 us. The bias filter was sized for R_f·C_f alone, but C_dc (3.6 pF) is also
charged through R_f, because RFIN is grounded through Lg. With the slow
corner's high resistors and capacitors the time constant was near 0.43 us. C_f
is now 3.6 pF and R_f 28 kohm, which leaves about 0.26 us at the typical
corner, and the same scratch run at ss_cold then read -0.5 mV with the old
R_f.

Bias device drain apart from the replica's at the fast corner
-------------------------------------------------------------

With M2B a plain copy of M2R, the drain of M_b sat up to 61 mV away from the
drains of M1R and M1 at ff_hot and 1.32 V, against the 50 mV that the
replica's DAC ratio allows (replica_dc bench, code 0). M2B has V_B on its drain,
about 0.3 V of drain voltage where M2R has near 1 V, so barrier lowering gives
M2B a threshold 37 to 65 mV higher. M2B is now three M2R units wide, which
returns about 40 mV of gate voltage. The largest spread is now 44 mV, at
ss_hot and 1.08 V.

DAC range centred above the corners
-----------------------------------

With 16 base units the replica current at code 0 was 0.60 to 0.71 of its
nominal over the corners and the top reached 2.0, so the slow cold corner
searched to code 5 and the range above went unused. The base is now 14 units.
The calib runs over every corner and sample end on codes 5 to 25.

DAC unit mismatch above its budget
----------------------------------

The MSB carry of the first DAC varied with a sigma of 0.115 LSB over 8
samples at tt (dac_steps bench), which points to a unit sigma near 2.1%. The
units grew from 8/2 um to 12/3 um at the same aspect ratio, so that the gate
voltage stays near 0.65 V.

Comparator kickback followed the source resistances
---------------------------------------------------

With C_k tied straight to the inputs, the large input pair drew about 0.3 pC
as it turned on, and the error at the decision was -2.8 mV with 1 kohm on VTGT
and +6.4 mV with 10 kohm (strongarm_kickback bench, tt). PMOS sampling
switches now hold C_k while the latch decides, so the charge comes from C_k
alone, and the error is 0.1 mV or less at every corner from 100 ohm to
20 kohm.

Comparator output glitch
------------------------

Slow decisions near the trip point gave a 10 ns glitch on CMP through the NOR
SR latch. The logic samples CMP a half period later and would not have seen
it, but it misled the bench's measurement. CMP is now held by a C-element.

Comparator offset with an 80 um2 pair
-------------------------------------

An 80 um2 input pair gave an offset sigma of 0.81 mV over 32 samples at tt.
The pair is now 120 um2 per side, which gave 0.71 mV.

Noise figure margin lost on the drawn core
------------------------------------------

The first extraction of lna_core, with R_D of 276 ohm and the Lg of 10 nH of
the schematic, gave 12.42 dB of calibrated gain, a noise figure of 5.34 dB and
an S11 of -8.2 dB at tt (signoff sim calib and rf). The layout adds about
70 fF on the main gate and 54 fF on the cascode node (see the layout notes),
which moved the input resonance from near 2.33 GHz to 2.12 GHz. The gate and
wiring resistance estimated from the drawing is 4.4 ohm, more than the 3 ohm
that the review allowed, because the poly of the fingers alone gives 2.2 ohm.
The noise figure was then improved in three recorded steps.

#. Lg was chosen again. rf runs at 7.5, 8 and 8.5 nH at every corner put the
   best worst-case S11 at 8 nH (-17.7 to -18.2 dB), with a noise figure of
   5.78 dB at ss_hot with the 3 ohm budget, which leaves 0.22 dB against the
   6 dB limit and less with the 4.4 ohm estimate.
#. A cascode M2 of half the width (with M2R, M2B and M2C scaled with it) was
   tried on the schematic. It gained only 0.05 dB at ss_hot and lost 0.13 dB
   at ff_hot, because in weak inversion the width barely moves gm, and the
   capacitance on the cascode node is mostly M1's. It was not kept.
#. R_D was lowered from 276 to 250 ohm (L from 3.6 to 3.1 um, with every
   R_rep unit), which raises the main current from 535 to 600 uA at the same
   150 mV drop. The base of the DAC grew from 14 to 16 units, on the two spare
   corner sites of the array, so that the searches stay near mid-code. On the
   extracted core the noise figure at ss_hot is now 5.64 dB with the 4.4 ohm
   estimate in place, and the supply power at tt is 0.907 mW.

The margin of 0.36 dB meets the 0.3 dB that the review asked for. The noise
contributions at ss_hot are in the layout notes.

Bench probes lost on the extracted core
---------------------------------------

The first calib run on the extracted core stopped with "no such vector
v(xdut.xcore.xamp.g)", because the extraction flattens the leaf cells and
names the gate net xamp_g. The nets that benches read (G, DM, NB and DR1) are
now ports of the leaf cells and named nets of lna_core, labelled in the
layout, so ``xcore.g`` reaches the same node on the schematic and on the
extraction. The replica and DAC currents, which replica_dc and core_match had
read by device name, are read through sources between the new pins IDAC and
VREP and the nets that they join one level up.

calib runs slower on the extracted core
---------------------------------------

Each calib run took about 30 s of ngspice time on the schematic and takes
about 89 s on the extracted core (Total analysis time in the run log, tt),
against the 40 s that the plan allowed. The extraction has 417 devices, where
the schematic has about 150, because every finger of M1 and every DAC unit is
a device of its own, and about 2 000 parasitic capacitors. The whole of
``signoff run signoff/emelna.toml`` took 105 minutes of CPU time, and the whole
CI 725 s on a clean clone on 8 cores, so CI still fits its 30 minutes. With the
model bench, the logic's flow and the gate-level run added, the whole CI took
900 s on a clean clone on 8 cores (95 minutes of CPU time). The calib deck was not loosened,
because the default step control read the gain 2.7 dB high (see above).

IIP3 of the model below the stretch goal at ss_cold
---------------------------------------------------

With Lg of 8 nH and Ls of 1.5 nH the model's IIP3 was -15.30 dBm at ss_cold
(model bench on the extracted core, every corner), against the stretch goal of
-15 dBm. In weak inversion the gate sees its intercept at sqrt(8)*n*U_T, about
130 mV at ss_cold, where n*U_T is smallest, and the input network ahead of the
gate raised the available source voltage about 2.4 times. The calibration fixes
gm*R_D, so only that input gain is free. The runs, in the order made (model at
ss_cold, rf at every corner without mismatch, both on the extracted core):

#. Lg alone from 7.4 to 8.6 nH with Ls at 1.5 nH (``signoff sim
   signoff/emelna.toml model --corner ss_cold --at l_gate=7.4n,7.7n,8.3n,8.6n``)
   moved IIP3 only from -15.26 to -15.29 dBm. The series input loop has a low Q,
   so detuning it barely lowers the gate swing at 2.4 GHz. The first such run
   read the same IIP3 at every Lg, because the model bench put the model on a
   board that ignored the swept Lg; the bench now takes the board parameters of
   a row or sweep for the model's board as for the transistors'.
#. Ls of 1.8 nH with Lg of 7.7 nH (``--at l_source=1.8n --at l_gate=7.7n``)
   raises the real part of the input, gm*Ls/Cgs, which had sat below 50 ohm.
   The bench read -14.79 dBm at ss_cold, the transistors' calibrated gain fell
   0.25 dB to 12.67 dB, the noise figure at ss_hot rose only from 5.64 to
   5.68 dB, and the worst S11 in band improved from -18.9 to -23.6 dB. Lg of
   7.3, 7.5 and 8 nH with the same Ls gave a worse S11 at ss_cold or ff_hot.
   A whole ``signoff run`` passed on this board.
#. A sweep of the model's input power then showed that the bench read the
   intercept too high. At -35 dBm per tone the products rose only 2.90 dB per
   dB. Run one level to a deck, with a 1 ps step and reltol of 1e-7, the
   intercept at ss_cold with Ls of 1.9 nH read -14.63, -14.76, -14.81, -14.82
   and -14.82 dBm at -35, -40, -45, -50 and -55 dBm, so it settles below
   -45 dBm. Two traps showed up on the way: with a 0 dBm instance in the same
   deck a -50 dBm instance read -15.13 dBm instead of -14.87 dBm, and a 2 ps
   step with reltol of 1e-6 read 0.05 dB low at -50 dBm and 0.3 dB low at
   -55 dBm. The bench now runs -50 and -45 dBm each in a deck of its own with
   the finer step, checks that the products rise 2.9 to 3.1 dB per dB, takes
   the intercept at -50 dBm and settles for 500 ns, nine time constants of
   C_dc and the gate's bias resistor at ss_cold. With it, Ls of 1.8 nH reads
   -14.985 dBm, which meets the goal by less than the read can be trusted to.
#. Ls of 2.0 nH read -14.70 dBm (two levels in one deck with the 2 ps step),
   with a noise figure of 5.72 dB at ss_hot, a margin under the 0.3 dB that the
   review asked for. Ls of 1.9 nH with Lg of 7.7 nH reads -14.83 dBm on the
   final bench, with 5.70 dB of noise figure at ss_hot, a worst S11 in band of
   -24.1 dB and 12.58 dB of calibrated gain at ss_cold. Lg of 7.6 and 7.8 nH
   gave a worse S11 at one corner or more.

The board is now Lg 7.7 nH and Ls 1.9 nH (``l_gate`` and ``l_source`` in
``benches/offcore.spice``). The crossings and the 30-sample sweep were
recorded again on this board with the core extracted. The
schematic-to-extracted comparison of the layout notes stays from Lg of 8 nH and
Ls of 1.5 nH, and says so.

Operating points of the search fell back to a transient one
------------------------------------------------------------

In the first run of ``make model-temperature`` the model bench's search, which
then had its own operating points, read a replica drop of 144.91 mV at tt and
17.5 °C where the drop is 145.36 mV, against a target of 145.25 mV, and moved
the search by one code. The antenna, the only DC path of RFIN, floated behind
C_dc, so ngspice's operating point failed and fell back to a transient one
("Transient op started" in the log). The rf bench had the same decks: in
``signoff run signoff/emelna.toml`` every one of its trim runs fell back, and
it printed a drop error of 0.25 to 1.53 mV over the four corners, where calib
reads 1.55 mV at tt. The rf bench's trim runs now terminate the
antenna in 50 ohm, as the source does, and fail when the log shows a transient
fallback; the model bench uses that same search. The rf bench then reads 0.78
to 1.56 mV, 1.56 mV at tt, and the codes and every row stay as they were
(``signoff sim signoff/emelna.toml rf model --samples 0`` at the four corners).


Lower tracking probe short of half a step far from the target
-------------------------------------------------------------

The first track_probe bench measured each probe at codes 1, 15 and 29 at every
corner on the extracted core. The lower probe shifted the drop by only 0.29
steps at code 1 at ff_hot and 1.32 V, against 0.5. Its device MPL sources into
D_rep and has only the replica drop across it, about 90 mV at code 1, which
leaves it short of saturation at the unit's current density. In operation the
drop always sits at the target, 137 to 172 mV, so the bench now finds the code
that straddles the target and measures there. Both probes then stay within 9%
of their nominal shift at every corner and supply (0.46 to 0.51 and 1.02 to
1.07 steps).

Tone gain of the track bench depended on the step control
---------------------------------------------------------

The first track runs capped the step at 5 ns outside the tone and left the
steps inside it to the truncation error. At ss_hot, with the same tracked code
15 in every run, the gain read 12.17 and 12.26 dB in two runs with different
logic builds, 12.22 dB with a 2 ns cap and 12.18 dB with a 1 ns cap. The step
sizes inside the 20 ns tone depended on the history of the run. A pulse source
now forces a breakpoint every 20 ps from 1 ns before the tone to its end, which
gave 12.32 dB at ss_hot and 12.84 dB at tt (calib reads 12.78 dB at tt on the
same code), at about 260 s of ngspice time per run instead of 160 s.

Power-down current read a start-up transient
--------------------------------------------

calib read the supply current with PD high from 0.1 to 0.45 µs after the start,
and gave 7 nA at tt and up to 0.27 µA at ss_cold. d_cosim drives every output
low at the operating point, so at the start STROBE was low and CODE 00000 while
PD was high. The comparator started deciding with C_k cut off, the first STROBE
edge kicked D_rep and GN above VDD, and the window read the decay of C_k through
its sampling switch. At tt the same deck read 8.6 nA with 1 kΩ on VTGT and
0.39 µA with 20 kΩ, which settles C_k more slowly (calib, tt). calib and track
now hold STROBE and CODE4 at their power-down levels until the logic's own
outputs are there, and calib holds PD for 2 µs and reads the current over the
last 0.5 µs. The same tt run then read 1.3 nA. Over every corner and sample of
the signoff run the current is now 0.17 nA at ss_cold, 1.2 to 1.4 nA at tt,
2.6 to 2.8 nA at ss_hot and 149 to 163 nA at ff_hot, where the leakage of the
comparator alone with its clock high is 74 nA (row strongarm_idle_high).

TRACK reached CODE through an asynchronous clear
------------------------------------------------

TRACK low cleared the check's flip-flops at once, and they feed the next value
of CODE, so a fall of TRACK inside the setup window of the edge that ends a
check that steps could leave CODE at any value. Static timing could not see it,
because the SDC gave TRACK an input delay. A count of the flip-flops that the
TRACK pin reaches in the routed netlist gave 10. TRACK now reaches only the
first flop of its synchroniser, the check stops on the third rising edge after
it falls, and the same count gives 1 (logic_flow).

Track bench lowered TRACK on a check edge
-----------------------------------------

The track bench lowered TRACK at 93 µs, on the edge that ends the last check.
At ss_hot CLK crossed half VDD at 93.0011 µs and TRACK at 93.0014 µs, so whether
that check's step was taken depended on the order of events at the bridges. In
that run the check held. TRACK now falls at 90.5 µs, half a period before the
check slot at 91 µs and after tracking has settled, and every reading comes
after it (track, every corner).

make calib failed on a fresh clone
----------------------------------

``make calib`` ran ``signoff sim signoff/emelna.toml calib --corner tt``, which
also runs the rows of the sub-GHz setting. calib refuses band = 1 until that
setting is built, so ``signoff sim`` exited non-zero and make stopped before
the summary. ``make noise-table`` and ``make search-transient`` failed the same
way with rf and calib. They now run from sweeps/quick.toml, which has one run
of each bench in the 2.4 GHz setting, and ``.ci/run`` runs ``make calib``.

Tone gain of calib depends on the step control
----------------------------------------------

After calib began to hold PD for 2 µs, the lowest uncalibrated gain of the
signoff run fell from 11.11 to 10.82 dB, the new lowest at ff_hot, 1.08 V,
sample 8, and the uncalibrated spread grew from 3.08 to 3.32 dB. Scratch runs of the old and new
decks on that run's own netlist gave the same V_B and main gate within 10 µV
at the first tone, and tone gains of 11.13 and 10.82 dB. With a breakpoint
every 20 ps through both tones, as the track bench has, both decks read
11.01 dB, and the calibrated gain 12.28 dB in both. The gain of a 20 ns tone
therefore moves by up to about 0.3 dB with the steps that the earlier part of
the run leaves. The breakpoints made each run 2.5 times as long (193 against
75 s), which the 40 calib runs of CI cannot afford, so calib is left without
them and its spreads carry this error.

The sub-GHz setting showed the cause. At 915 MHz the same sums read 22.7 dB with
a 20 ns tone and 14.1 dB with a 40 ns tone at tt on the schematic, while the
waveform's own peak-to-peak ratio gave 21.4 dB from 4 ns into the tone on. RFOUT
sits about 90 times above the tone, and a window edge that falls between two
time points leaks that DC into the sums. calib and track now subtract the
output's mean over the window times the sums of the bare carrier. The gain then
reads 21.06 and 21.14 dB with the 40 ns and 20 ns tones, and 13.690 dB at
2.4 GHz with both, at tt on the schematic, where function_tt and
function_en_at_release, which run the same circuit, now agree within 0.001 dB.

DAC range too short at the top
------------------------------

With a reference of four units (2.5 µA a unit) and 16 base units, the replica
current at code 31 reached only 1.44 of its nominal 75 µA on the worst of 8
samples at tt (row dac_range_high, bound 1.65), and one of 30 samples at the
crossing ss 1.08 V 70 °C with low resistors ended its search on code 31. The
M_b to M1R mismatch alone moves the replica current by about 10% either way,
so the range must cover about 1.65 of nominal at the top and 0.6 at the bottom
on every sample.

A reference of three units (3.33 µA a unit) with 11 base units was tried
first. dac_steps at tt on the schematic gave 0.44 to 0.53 at code 0 and 1.60 to
1.91 at code 31, so sample 5 still missed at the top. Any base that lifts it to
1.65 takes sample 1 over 0.6 at code 0, because the step is too small for both
ends. The reference is now two units and a half cell (4 µA a unit) with 7 base
units, which gave 0.35 to 0.43 at code 0 and 1.83 to 2.16 at code 31 in the same
run. The rf trim search then ends on codes 8 to 17 at the four corners without
mismatch, in both band settings.

On the extracted core of the drawing with the BAND strap, dac_steps at tt over
8 samples gives 0.32 to 0.42 at code 0 and 1.71 to 2.12 at code 31 (``signoff
sim signoff/emelna.toml dac_steps --corner tt``), so dac_range_high is met. Over
30 samples the rf trim search ends on codes 6 to 21 at the four corners in both
band settings (``make sweep-codes``, see the sweep notes), and calib at the
crossing ss 1.08 V 70 °C with low resistors on codes 15 to 22 in both
(``make crossing-samples``, see the crossing notes).

Noise figure at 2.4 GHz short of 5.5 dB at ss_hot
-------------------------------------------------

The drawing with the BAND strap was to bring the noise figure at 2.4 GHz to
5.5 dB or less at every corner, 0.5 dB under the 6 dB limit. The drawing before
it read 5.70 dB at ss_hot with 54.5 fF added on DM, the cascode node, and the
noise table put the cascode M2 at 27% of the output noise: its channel noise
reaches the output through the capacitance on DM. Runs in the order made, all
at ss_hot on the extracted core with the rf bench (``signoff sim
signoff/emelna.toml rf --corner ss_hot``) unless said otherwise:

#. Terms were taken out of the extracted netlist of the earlier drawing by
   hand, to find the costly ones: the 14.1 fF from DM to G was worth 0.19 dB,
   the same capacitance moved from G to VSS 0.12 dB, and the 24.1 fF from DM
   to RFS 0.06 dB. A cascode of half the width in the same netlist read
   0.22 dB worse.
#. The redraw put the M1 drain straps at mid-finger, 1.8 um from the gate bar
   above with the source straps between them and the bar below, put M2's
   sources on its inner strips so that no end strip is on DM, and narrowed the
   DM risers. DM now carries 43 fF added, of which 8.2 fF to G, and the noise
   figure read 5.531 dB with the earlier 4.4 ohm input-loop estimate.
#. The DM diffusion contacts were cut to a quarter of the finger, three cuts a
   strip, with the RFS contacts kept at half the finger. DM to G fell only from
   8.18 to 7.33 fF and DM to RFS from 22.3 to 17.0 fF, and the noise figure
   read 5.509 dB. One M1 unit extracted on its own gives 0.646 fF from drain
   to gate with contacts over half the finger, 0.539 fF over a quarter and
   0.518 fF over an eighth, so about 0.5 fF a unit does not come from the
   contacts' length. The shorter contacts also double the contact resistance
   at DM, from 0.64 to 1.3 ohm, in series with M2's source, which the
   extraction does not show: a resistor of 1.3 ohm placed by hand between the
   M1 drains and DM in the extracted netlist read 0.016 dB worse, and one of
   0.64 ohm 0.008 dB worse. The net gain of about 0.006 dB did not pay for a
   kit device edited in its own cell, so the contacts were put back to half
   the finger.
#. A cascode of two thirds of the width (M2 80 um, M2R 10 um, M2B 30 um) on the
   schematic read 5.220 against 5.227 dB (``--schematic``), 0.006 dB, because
   the cascode sits near weak inversion, where its gm barely moves with width.
   It was not kept.
#. The board: with Ls of 1.9 nH, Lg of 7.2, 7.7 and 8.2 nH read 5.534, 5.531
   and 5.567 dB, so 7.7 nH stays. A smaller Ls lowers the noise (5.468 dB at
   1.6 nH with 7.7 nH) but the model's IIP3 at ss_cold falls to -15.09 dBm at
   1.7 nH and -15.26 dBm at 1.6 nH (model bench, ``--at
   l_source=1.9n,1.7n,1.6n``), below the stretch goal of -15 dBm, against
   -14.77 dBm at 1.9 nH. Ls stays at 1.9 nH.

The new RFS straps are shorter, so the input-loop estimate rose from 4.4 to
4.6 ohm (see the layout notes). With it the noise figure at 2.4 GHz reads
5.548 dB at ss_hot, 4.626 dB at tt, 4.656 dB at ss_cold and 4.811 dB at ff_hot
(``signoff sim signoff/emelna.toml rf --corner tt,ss_cold,ss_hot,ff_hot``,
band 0, extracted lna_core). The DM contact resistance of 0.64 ohm, which the
benches do not carry, adds 0.008 dB at ss_hot (5.556 dB). ss_hot misses 5.5 dB
by about 0.05 dB, so the margin there is 0.45 dB and not the 0.5 dB asked for;
before the redraw it was 0.30 dB. What is left is in the devices more than in
the wiring: the schematic reads 5.23 dB at ss_hot, and the whole 43 fF on DM
is worth 0.20 dB.

Model gain in the sub-GHz setting off by more than 1 dB on the new board
------------------------------------------------------------------------

With the sub-GHz board of Lg 58 nH and Ls 0.3 nH, chosen on the extracted core
to centre S11 in the band, the clean-clone CI run failed model_gain_subghz: the
model read 0.91 to 1.19 dB above the transistors at 915 MHz (ff_hot worst),
where on the earlier board of 53 nH and 0.5 nH it read at most 0.35 dB high on
the schematic. The new board puts 915 MHz on the peak of the input loop's
resonance, where the gain follows the loop's loss and reactance most closely.
An ac sweep of both decks of that run at tt (model bench folder, 0.80 to
1.04 GHz) put the transistors' peak near 855 MHz and the model's near 905 MHz,
and the input impedance at the antenna at 915 MHz at 57.3 + j15.4 ohm for the
transistors against 51.9 - j12.2 ohm for the model. The model held no
capacitance from RFIN to ground, while the extraction gives RFIN 33 fF to VSS,
the bottom plates of C_dc and their wiring. A 45 fF capacitor at the model's
RFIN by hand matched the reactance but left the resistance 9 ohm low.

The model now has ``c_in`` from RFIN to VSS, which the bench takes from the
current that RFIN draws beyond C_dc's in its RFIN drive (35.7 fF at tt). The
model bench at the four corners (``signoff sim signoff/emelna.toml model
--corner tt,ss_cold,ss_hot,ff_hot``) then reads 0.60 to 0.91 dB high at
915 MHz (ff_hot worst), which meets model_gain_subghz by 0.09 dB, and 0.23 to
0.31 dB low at 2.4 GHz, where it read 0.11 to 0.16 dB low without ``c_in``. The
transistors' input keeps about 9 ohm more loss at 915 MHz than the model's.
Their gm at 915 MHz reads 6.47 mS with a phase of -3.7 degrees in the model
bench's two-port fit at tt, against the model's real 5.98 mS, which accounts
for part of it through C_gd; the rest was not traced.

CI over its time limits with the sub-GHz rows
---------------------------------------------

With every row of the sub-GHz setting running, the clean-clone CI run took
1919 s on 8 cores and 197 minutes of CPU time, over the 30 minutes and
3 hours allowed. Each calib run took 135 to 152 s of ngspice time, against 62
to 99 s before the band setting. Hand runs of the tt deck of that run, one at a
time: as it was, 145 s; with the two sources that give the bare carrier for
taking the output's DC out of the sums removed, 100 s. The carrier is now
computed after the run on the run's own time points (``let`` in the control
block of calib and track), which gives the same sums to every printed digit
(gain 12.7231 dB and the same carrier integrals at tt) in 100 s. Moving the
output and EMF products out of the circuit as well took 121 s and moved the
gain by 0.001 dB, so they stay as sources.

The next clean-clone run still took 2055 s and 212 minutes of CPU time, with
calib runs of 97 to 188 s and track runs of 243 to 313 s, though track's
figures and time points were those of the run before: the machine ran slower
in that run, and CI had no margin for it. calib now caps its step at 5 ns, as
track does, where it capped it at 1 ns through the whole run. The tt deck then
took 65 s against 100 s, with the gain 12.7229 against 12.7231 dB, the
uncalibrated gain 13.6107 against 13.6109 dB, the same code, drop error and
power, and the gate offset within 0.3 µV; the deck of the sub-GHz setting at
tt took 77 against 110 s, with 20.7275 against 20.7282 dB. Each tone's own
truncation error still sets the fine steps inside it.

make noise-table lost its device listing
----------------------------------------

``make noise-table`` stopped with "no onoise_spectrum" on the drawing with the
BAND strap. When the rf bench took the band setting, its noise run lost the
points-per-summary argument and the ``print all`` that list each device's
noise, which benches/noise_table.py groups by block. The bench now gives both
when the band has one noise frequency (2.4 GHz). The table then put the load at
0%, because the extraction names the node between R_D1 and R_D2 after its
instance (xamp_dx); noise_table.py now counts R_D1, R_D2 and the bypass switch
MBY, which it lists apart.

Comparator decided the wrong way on its first extraction
--------------------------------------------------------

The first drawing of the comparator decided a −0.1 mV input the wrong way in
the decision-time deck, with the trip at −0.29 mV on the extraction. TAIL
coupled 0.6 fF more into GN than into GP and 0.13 fF more into DP than into
DN, and its fall of about 0.9 V at EVAL turned this into a differential kick.
The tail track ran above GN's outer track, M11's and M12's TAIL strips sat off
the axis, and the drain and gate tracks had unequal lengths. Every pair track
now spans the whole array, both TAIL strips lie on the axis, and both sides of
the pair's ring carry grounded shields on metal2 and metal3. The trip is now
−12.5 µV with ideal sources.

The same drawing coupled EVAL 1.16 fF into XP and 0.58 fF into XN, because XP
ran beside EVAL and XN beside HOLD, and HOLD dropped on one side only. EVAL now
comes down on the axis onto two bars placed symmetrically about the XP and XN
tracks, the channel runs HOLD, XP, XN, HOLD, and HOLD drops on both sides
(0.226 against 0.229 fF). CLK crossed under the GP riser with 0.124 fF, about
60 µV of kick at the falling edge; it now crosses on metal1 under a grounded
metal2 shield (0.029 fF).

M12 drawn as one device of two 0.5 um fingers broke DRC and LVS, because the
kit's procedure staggers the gate heads of such narrow fingers and one head
shorted the middle strip. It is two mirrored devices. Risers of VSS and GP
within 1.34 um of a MIM broke capm.11; the capacitors were raised and the
risers end 1.4 um below them.

Bias filter spacing rules around the MIM units
----------------------------------------------

The first FILT bus sat 0.4 um above the MIM bottom plates and the two units
were 1.0 um apart, against 1.34 um from a MIM to unrelated metal3 and 1.2 um
from a bottom plate to other metal3, where the neighbouring unit's bottom plate
counts as unrelated (capm.11 in Magic, capm.2b_a in KLayout). The gap between
the bottom plates also broke Magic's wide-metal spacing (met3.3c). The bus now
sits 1.3 um above the plates and the units are 1.6 um apart. The PD pull-down
drawn with gate contacts at both ends left the unused upper head as a metal1
island under the minimum area; it is contacted at its lower end only.

Probe ratio row misread the probes' tolerance
---------------------------------------------

The first row on track_probe alone asked for the upper probe's current over the
lower one's to lie within 2 ± 0.2, with DREP at the target drop. The drawn cell
read 2.29 at tt, 2.13 at ss_cold, 2.12 at ss_hot and 2.34 at ff_hot, on the
extraction and within 0.02 of the schematic. MPL has only the replica drop
across it and runs at the edge of saturation, as the tracking notes say, so
the lower probe gives about 0.44 of a step, not 0.5. A 1.8 to 2.2 band on the
ratio holds each probe far tighter than the 20% at which the tracking window
would narrow to 0.2 step, and tighter than the whole-circuit rows probe_low
(0.4 to 0.6) and probe_high (0.8 to 1.2). The row now reads each probe against
one DAC unit in saturation with the limits of those rows (probe_low_block and
probe_high_block), and the device sizes are unchanged.

Kit cells broken by Magic writing them again
--------------------------------------------

The first macro failed KLayout's npc.2 (NPC spacing) at eight places inside
the routed logic. Magic had read the flow's GDS into its own layers and wrote
the kit's cells again, with NPC drawn around each poly contact apart instead of
merged. The macro script now reads the flow's GDS with ``gds readonly true``,
which writes the kit's cells as the flow gave them. In that GDS the flow draws
the last 0.34 to 0.78 um of each pin on the pin layer alone, so the macro's
wires to the logic pins left gaps that broke met3.2 and LVS; the script now
paints each pin's width from the block's edge to its drawn metal. The same
first macro also broke via4.1 (a via4 of 0.96 um where the logic's 1.6 um
stripes step down to metal4, against 1.18 um) and met5.2 (1.4 um from a supply
stripe's end to the ground strap, against 1.6 um); the step-down now sits
0.4 um further west with a 1.2 um via.

Macro search too slow for CI as first written
---------------------------------------------

The first macro bench ran calib's timeline (PD falls at 2 us, EN at 4.6 us, a
tone before and after the search, 15.8 us in all) on the whole extracted macro
with the logic as transistors. After 20 minutes of CPU time it had not ended:
each time point costs 40 to 75 ms with 2 364 devices and 6 682 capacitors,
about 30 times a calib time point. The bench now starts the search 0.7 us after
PD falls (the first decision comes 2.7 us after it, when the filter has
settled), keeps only the tone after the search, and uses KLU. At tt that run
took 13 minutes of CPU time without KLU and 8.3 minutes with it, both ending on
code 12 with 12.834 and 12.835 dB. It runs beside the whole-circuit
configuration in CI.

Planted fault left on the old procedure names
---------------------------------------------

When every layout script moved to the shared procedures of layout/draw.tcl,
three fault patches that no longer applied were rewritten, but
rrep_unit_short still applied by fuzz and added a line that called the
removed rf_paint. The clean-clone CI run of that commit ended SIGNOFF FAIL on
emelna's faults item (the fault's build failed, which is no catch). The patch
now calls draw_paint, and its patched core has the same shapes as before the
move.
