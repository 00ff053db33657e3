Verilog-A model of the calibrated amplifier
===========================================

The module ``emelna_lna`` in ``model/emelna.va`` stands for lna_core with its
bias filter once a search has settled. It holds the steady state of the
calibration, the weak-inversion law of M1, the cascode, the input loop up to
RFIN and RFS, and the load. It is continuous-time only, so OpenVAF compiles it
for ngspice, and it has no clock, comparator or search logic. The model bench
takes every parameter from block simulations of the transistors at the corner
that it runs, and compares the gain of the model with that of the transistors
on the same board.

Using the model
---------------

``make model`` compiles the model into ``build/model/emelna.osdi``, and
``make`` does so as part of ``all``. You load it in the control block of a deck
and give the instance a name that starts with N::

   .model emelna emelna_lna
   nlna rfin rfs rfout vdd 0 emelna code=16
   .control
   pre_osdi build/model/emelna.osdi
   ...

Give parameters on the instance line. Every parameter is an instance
parameter, because ngspice refuses a misspelt name there but ignores it on a
``.model`` line. A value outside a parameter's range stops the run with
"Parameter ... is out of bounds". The off-core Lg and Ls, the input-loop
resistance, the 10 fF wire loads and the 150 fF next stage are not in the
model, so you place them in the deck as for the transistors
(``offcore_inductors`` of ``benches/offcore.spice`` and ``core_wiring``).

===== ========= ===================================================
Port  Direction Function
===== ========= ===================================================
rfin  in        RF input after the off-core Lg, ahead of C_dc
rfs   inout     source of M1, to the off-core Ls
rfout out       drain of the cascode and bottom of R_D
vdd   supply    top of R_D
vss   supply    ground of the bias, C_dm, C_out and the output conductance
===== ========= ===================================================

The instance reports ``code_used``, ``i_replica``, ``v_bias``, ``gm`` and
``r_load`` as operating-point values, for example ``@nlna[code_used]``.

Equations
---------

The search settles on the largest code whose replica current does not exceed
the PTAT target over R_rep, and the half-LSB cell then adds half a step::

   I_target  = target * T / t_target / r_rep
   code      = floor((I_target / mirror - i_base) / i_lsb), held to 0 to 31
   I_replica = mirror * (i_base + code * i_lsb + i_half)

``mirror`` is the replica current over the DAC current. A ``code`` of 0 to 31
forces that code with HALF low, which models the reset code 16, and the
default of -1 runs the search. T is the simulator's temperature. The
equations above are those of the 2.4 GHz setting (``band=0``). The sub-GHz
setting is described in `Band setting`_.

The gate is biased through ``r_bias`` at the voltage that gives the calibrated
current through the same law as the signal, so the transconductance and the
third-order term come from one equation::

   V_bias = n * U_T * ln(I_replica / i0)
   I_M1   = ratio * i0 * exp(V(g, rfs) / (n * U_T))
   gm     = ratio * I_replica / (n * U_T)

The cascode takes the current of M1 at its source node, whose DC voltage is
0 V in the model. Its source conductance is I/(n_cascode * U_T), and ``c_dm``
loads that node::

   I_M2 = ratio * I_replica * exp(-V(dm) / (n_cascode * U_T))

``c_in`` loads RFIN, ``c_dc`` joins RFIN to the gate, ``c_gs`` joins the gate to RFS and ``c_gd``
the gate to the cascode's source. R_D runs from VDD to RFOUT, ``c_out`` loads
RFOUT, and ``g_out`` is the cascode's output conductance about its bias, which
carries no DC current. Because the replica's load drop equals the target, the
stage gain gm * R_D equals target * T / t_target / (n * U_T) and holds against
resistor spread and temperature.

Band setting
------------

The BAND strap of lna_core selects the setting. With BAND low (2.4 GHz) a PMOS
switch bypasses R_D2, so R_D is R_D1 and the switch's on-resistance, about
242 Ω at tt. With BAND high (sub-GHz, 863 to 928 MHz) R_D is R_D1 and R_D2 in
series, about 502 Ω, R_rep doubles in the same way, and every DAC current
halves because the reference diode takes more units. The search then settles
on about half the current for the same drop, so gm * R_D and the gain stay
nearly the same.

The model's ``band`` parameter follows the strap. With ``band=1`` the model
takes ``r_rep_subghz`` in place of ``r_rep``, ``r_d_subghz`` in place of
``r_d``, and scales every DAC current by ``dac_subghz``::

   I_target  = target * T / t_target / r_rep_subghz
   code      = floor((I_target / (mirror * dac_subghz) - i_base) / i_lsb)
   I_replica = mirror * dac_subghz * (i_base + code * i_lsb + i_half)

i_base, i_lsb and i_half keep their 2.4 GHz values. The other parameters (n,
i0, mirror, the capacitances, n_cascode and g_out) describe one setting at one
frequency, so a deck of the sub-GHz setting should give them from a model
bench run at band = 1. The defaults are those of the 2.4 GHz setting.

The board is not part of the model. ``offcore_inductors`` picks its Lg and Ls
from the global parameter ``band``, so a deck sets ``.param band=1`` after it
includes ``benches/offcore.spice``, as the model bench does.

Parameters
----------

The defaults are the tt values of one run of
``signoff sim signoff/emelna.toml model --corner tt --schematic`` at band = 0,
with lna_core and bias_filter from their schematics, except ``ratio``, which
is the drawn 8 where that run measured 8.002. They follow the DAC of two and a
half reference units (4 µA a step, a base of 7 units). The bench measures
every parameter at its own corner and band from the blocks below, with the
found code and HALF high unless the table says otherwise.

============ =========== =============================================================
Parameter    tt default  Source in the model bench
============ =========== =============================================================
target       150 mV      specification, the replica drop at t_target
t_target     300.15 K    specification
r_rep        1938.0 Ω    operating point at band 0 with PD high and DREP forced to the target drop
r_rep_subghz 4018.6 Ω    the same at band 1
i_base       28.627 µA   straight line through the DAC current at all 32 codes at band 0, HALF low
i_lsb        4.0659 µA   the same line
i_half       2.1986 µA   DAC current with HALF high less HALF low, at the found code, over the band's DAC scale
dac_subghz   0.49646     least-squares factor from the band 0 line to the DAC current at all 32 codes at band 1
mirror       0.97170     replica over DAC current, mean of the two codes that straddle the target current
band         0           the row's setting (``SIGNOFF_BAND``)
ratio        8           stage current (drop on R_D over R_D) over the replica current
n            2.0044      fit of the replica current against a forced V_B, within a factor 1.5 of the calibrated current
i0           678.43 pA   the same fit
r_bias       11.908 kΩ   operating point with PD high and the gate forced, which reads R_iso
c_dc         3.6361 pF   .ac at the band's frequency, RFIN driven with the gate free, against the gate driven
c_in         33.0 fF     the same RFIN drive: what RFIN draws beyond C_dc's current, C_dc's bottom plates and their wiring to VSS
c_gs         340.30 fF   .ac at the band's frequency, gate and cascode source driven in turn, RFIN, RFS and RFOUT grounded
c_gd         95.08 fF    the same two drives
n_cascode    1.6771      the same two drives, real part at the cascode's source
c_dm         229.95 fF   the same two drives
r_d          242.26 Ω    operating point at band 0 with PD high and RFOUT forced to the target drop
r_d_subghz   502.33 Ω    the same at band 1
c_out        77.41 fF    .ac at the band's frequency, RFOUT driven with the input grounded
g_out        192.18 µS   the same drive, less 1/R_D of the band
============ =========== =============================================================

The band's frequency is 2.4 GHz at band 0 and 915 MHz at band 1. The
resistors and the DAC line are measured in both settings at every run, so a
run gives the whole calibration of both. Every other parameter is measured in
the row's setting only.

The fit of n and i0 stays near the calibrated current because the slope factor
grows with current towards moderate inversion, and the amplifier sees only the
local slope. In the replica sweep of an earlier tt run on the extracted core,
before the band strap, it was 1.84 at 20 µA, 1.99 at 75 µA and 2.10 at 110 µA.
In the tt run of the defaults it is 2.0044 at band 0 and 1.9008 at band 1,
where the calibrated current is about half. The
capacitances and n_cascode come from the 2 by 2 admittance matrix of the gate
and the cascode's source, which the bench solves from two current drives at
the band's frequency. C_gs holds everything from the gate to an AC ground but the gate-drain
capacitance and C_dc, Miller part and wiring included.

The model bench
---------------

The bench ``model`` of ``signoff/emelna.toml`` (``benches/model.py``) runs at
each corner with lna_core from its extracted layout and bias_filter from its
schematic, or both from their schematics with ``signoff sim --schematic``. It
takes the band setting from ``SIGNOFF_BAND`` (a row's ``at = { band = 1 }``),
drives the BAND pin from it, and puts the transistors and the model on the
board of that setting. It

1. searches the code of the transistors by operating points with an ideal
   comparison, as the rf bench does,
2. runs the block simulations of the table above,
3. simulates the transistors at the found code with HALF high, with the 50 Ω
   source through ``offcore_inductors`` and the 150 fF load, and takes the gain
   at the band's frequency (2.4 GHz or 915 MHz) as
   ``20 log10(|V(RFOUT)| / (EMF/2))``, the definition of calib,
4. simulates the model with the measured parameters on the same board and
   load, calibrated and at the reset code, and
5. runs two tones on the model at −50 and −45 dBm per tone, available from
   the 50 Ω source, each level in a deck of its own with reltol of 1e-7 and
   500 ns of settling, and takes the IIP3 of the worse side from the −50 dBm
   run after it checks that the products rise by 2.9 to 3.1 dB per dB. At
   −35 dBm the products rose only 2.90 dB per dB at ss_cold and the intercept
   read 0.2 dB high, and a strong level in the same deck or a coarser step
   moved the weak level's products (see the design failures).

===== ================== ========= ==========
Band  Tones              Record    Time step
===== ================== ========= ==========
0     2.40 and 2.41 GHz  100 ns    1 ps
1     915 and 916 MHz    1 µs      2.5 ps
===== ================== ========= ==========

Each record holds whole periods of both tones and both third-order products.
At band 1 and tt the 2.5 ps step read IIP3 within 0.001 dB of a 1.25 ps step
at −50 dBm (−20.586 against −20.586 dBm, model parameters of the tt run
below).

It prints ``gain_error_db`` and ``iip3_dbm``, which the rows model_gain and
iip3 read at band 0 and model_gain_subghz at band 1, the two gains, the two
codes and the measured parameters. A failed
simulation, a missing or unreadable number, a parameter that is not positive,
a parameter that the model refuses or an operating point that falls back to a
transient one fails the bench. The search of step 1 is the rf bench's own
(``search_code`` in ``benches/rf.py``), whose operating points terminate the
antenna in 50 Ω, because with the antenna floating in DC ngspice falls back to
a transient operating point (see the design failures). Each run
takes about a minute (the two runs at tt took 69 s on two cores).

A row can also set ``at = { hold_temp = 27 }``, which reaches the bench as
``SIGNOFF_HOLD_TEMP``. The bench then searches the code of the transistors once
more with the same search, with the simulator's temperature set to hold_temp
(a ``.temp`` after the corner's own) and the target at that temperature, and
holds that code at the corner's temperature. It prints the held code
(``code_held``) and the gains at that code with HALF high, of the transistors
(``gain_transistors_held_db``) and of the model
(``gain_model_held_db``). The model runs the held code as a forced code, with
i_half added to i_base because a forced code leaves HALF low. Without the
setting the bench runs and prints exactly as before, as it does in
``signoff/emelna.toml``.

Comparison with the transistors
-------------------------------

These figures come from the model bench in ``signoff sim signoff/emelna.toml
model --corner CORNER --schematic --samples 0 -j 2``, run at tt and then at
ss_cold, ss_hot and ff_hot, with lna_core and bias_filter simulated from their
schematics. The 2.4 GHz board has Lg 7.7 nH and Ls 1.9 nH and the sub-GHz
board Lg 53 nH and Ls 0.5 nH. Gains are after the search, at 2.4 GHz for
band 0 and at 915 MHz for band 1.

==== ======= ============ ============ ================ ========== ========== ===========
Band Corner  Code of the  Code of the  Transistors (dB) Model (dB) Error (dB) IIP3 of the
             transistors  model                                               model (dBm)
==== ======= ============ ============ ================ ========== ========== ===========
0    tt      12           12           13.757           13.893     0.137      −12.44
0    ss_cold 8            8            13.521           13.630     0.109      −14.55
0    ss_hot  12           12           13.493           13.615     0.122      −12.75
0    ff_hot  17           17           13.580           13.717     0.137      −9.97
1    tt      11           11           21.030           21.357     0.327      −20.59
1    ss_cold 8            8            20.874           21.222     0.348      −21.75
1    ss_hot  12           12           20.958           21.301     0.343      −19.83
1    ff_hot  16           16           21.267           21.501     0.234      −19.00
==== ======= ============ ============ ================ ========== ========== ===========

These schematic runs predate ``c_in``, the sub-GHz board of 58 nH and 0.3 nH
and the drawing with the BAND strap. The model bench of the clean-clone CI run
of the README, on the extracted core with ``c_in``, reads 0.23 to 0.31 dB low
at 2.4 GHz and 0.60 to 0.91 dB high at 915 MHz (see the README and the design
failures).

The model finds the transistors' code at every corner in both settings. It is
within 0.137 dB of the transistors at band 0 against the 1 dB of model_gain,
and within 0.348 dB at band 1 against the 1 dB of model_gain_subghz, always
with the model high. Its IIP3 at band 0 meets the stretch bound of −15 dBm at
every corner, with the least margin, 0.45 dB, at ss_cold. Where the larger
error at band 1 comes from was not traced. The gain of the sub-GHz setting
is about 7.3 dB above that of the 2.4 GHz setting on these boards, and its
IIP3 is lower by about as much, because the gate swing that the input match
gives is larger at 915 MHz.

Before the band strap, with the earlier DAC (four reference units and a base
of 16) and lna_core from its extracted layout, the same bench gave errors of
0.091 to 0.159 dB at band 0 with the model low, and an IIP3 of −14.83 dBm at
ss_cold. On the board before that, with Lg of 8 nH and Ls of 1.5 nH, the
errors were 0.008 to 0.061 dB and the IIP3 at ss_cold, read then at −35 dBm
per tone, was −15.30 dBm, which missed the stretch bound. The design failures
give the runs that led to the present board.

A slip that the model shows
---------------------------

The figures of this section and the next two come from runs on the core
before the band strap, with the earlier DAC and lna_core from its extracted
layout.

The planted fault ``tests/faults/rrep_unit_short.patch`` is a deliberate test
bug: it shorts one of the eight units of the replica's resistor string, in the
layout and in the schematic together, so that LVS still matches. signoff
catches it in its faults check by the row power (1.041 mW at tt against 1.0).
The same patch, applied to a clone and built with ``make netlists layout
model``, moves the model bench at tt (``signoff sim signoff/emelna.toml model
--corner tt``) as follows:

===================== ============ ============
Figure                Design       With the fault
===================== ============ ============
r_rep_ohm             1986.8       1738.4
code_transistors      14           19
gain_transistors_db   12.808       13.641
gain_model_db         12.691       13.551
gain_error_db         0.117        0.090
iip3_dbm              −12.94       −11.94
===================== ============ ============

The search drives the shorter string to the same drop with more current, so the
gain rises by about 0.83 dB, and the model follows it within 0.09 dB.

How the model was built up
--------------------------

Each attempt was run by the model bench at the corners shown, on the
extracted core and the earlier board (Lg 8 nH, Ls 1.5 nH). The first five
searched the code with the transistors'
operating points of the rf bench, which gave the same four codes as the final
bench.

======= ============================================ ======== ======== ======== ======== ==========
Attempt Model                                        tt       ss_cold  ss_hot   ff_hot   Kept
======= ============================================ ======== ======== ======== ======== ==========
1       ideal cascode, C_gs of 582 fF with the       +0.574   +0.898   +0.962   +0.288   no
        Miller part
2       cascode source node with n_cascode and       −0.136   −0.071   −0.054   −0.193   no
        C_dm, C_gd still inside C_gs
3       C_gd from gate to the cascode's source       +0.199                              no
4       output conductance g_out                     −0.008   −0.060   −0.061   +0.035   yes
5       36 fF from RFIN to ground, as extracted      −0.229                              no
6       C_gs split into 294 fF to RFS and 103 fF to  +0.251                              no
        ground, 140 fF at RFS, body effect of M1
======= ============================================ ======== ======== ======== ======== ==========

The errors are model less transistors, in dB. Attempt 1 is high by up to
0.96 dB because it lacks the pole of the cascode's source node, where C_dm
meets a source conductance of about 14 mS. That pole costs 0.71 dB at tt from
attempt 1 to attempt 2. With it in, the model is low, and the gate-drain
capacitance and the output conductance of the cascode (185 µS at tt, 294 µS
at ff_hot) bring it within 0.07 dB. Attempt 6 was run by hand on the tt deck
of attempt 5 from the 3 by 3 admittance matrix of the gate, the cascode's source
and RFS. It shows that the lumped C_gs to RFS stands for capacitance to RFS and
to ground and for the body effect of M1 together, so those terms and the RFIN
capacitance are left out as a group.

Gain against temperature
------------------------

``make model-temperature`` runs the model bench at each process at its own
supply from 0 to 70 °C and at 27 °C, 18 corners, through ``signoff run
model/temperature.toml`` with three simulations at once, keeps the console
output in ``build/model/temperature.log`` and writes
``build/model/temperature.csv``. The passives follow the specification's
corners (high with ss, low with ff). Every row carries ``hold_temp = 27``, so
each run also searches the transistors' code at 27 °C and gives the gains at
that held code beside those at the searched code and the reset code. This
shows what the gain would do if the search ran once at 27 °C and the code were
then held. ``model/temperature_table.py`` fails when a process holds more than
one code or when the held code differs from the searched code at 27 °C, and
``make datasheet-temperature-plot`` draws the table as
``doc/datasheet/gain_temperature.png``.

The run below, at commit bb18a47, which added the held code, on the
board of Lg 7.7 nH and Ls 1.9 nH with IREF sunk through the kit NMOS mirror,
ended SIGNOFF PASS in 7 min 29 s of wall time with 1265 s of CPU time. Every
corner met model_gain, with the largest error 0.175 dB at ss and 27 °C, and
the IIP3 of the model met its stretch bound at every corner (−14.80 dBm at
ss and 0 °C).

====== ====== ===== ========= ========= ========= =========== =========== ======== =====
Corner Supply Temp  Model,    Model,    Model,    Transistors Transistors Searched Held
                    searched  held      reset     searched    held        code     code
====== ====== ===== ========= ========= ========= =========== =========== ======== =====
tt     1.2 V  0     12.85     13.32     13.42     12.98       13.35       13       15
tt     1.2 V  17.5  12.72     12.95     13.06     12.84       13.03       14       15
tt     1.2 V  27    12.74     12.74     12.84     12.85       12.85       15       15
tt     1.2 V  35    12.77     12.54     12.65     12.89       12.71       16       15
tt     1.2 V  52.5  12.64     12.19     12.30     12.75       12.40       17       15
tt     1.2 V  70    12.66     11.76     11.88     12.78       12.09       19       15
ss     1.08 V 0     12.43     12.98     13.81     12.59       13.03       10       12
ss     1.08 V 17.5  12.52     12.52     13.38     12.70       12.70       12       12
ss     1.08 V 27    12.34     12.34     13.21     12.51       12.51       12       12
ss     1.08 V 35    12.41     12.14     13.02     12.57       12.36       13       12
ss     1.08 V 52.5  12.29     11.75     12.65     12.46       12.03       14       12
ss     1.08 V 70    12.38     11.31     12.25     12.53       11.70       16       12
ff     1.32 V 0     12.81     13.40     12.91     12.90       13.35       15       18
ff     1.32 V 17.5  12.83     13.02     12.51     12.91       13.06       17       18
ff     1.32 V 27    12.79     12.79     12.28     12.90       12.90       18       18
ff     1.32 V 35    12.81     12.62     12.10     12.91       12.76       19       18
ff     1.32 V 52.5  12.80     12.24     11.70     12.90       12.47       21       18
ff     1.32 V 70    12.67     11.90     11.35     12.75       12.19       22       18
====== ====== ===== ========= ========= ========= =========== =========== ======== =====

Gains are in dB at 2.4 GHz and temperatures in °C. The searched code is the
model's, which equals the transistors' at every corner, and the held code is
the transistors' search at 27 °C. Each process holds one code at every
temperature, and it equals the searched code at 27 °C.

The searched code rises by 6 codes from 0 to 70 °C at tt (13 to 19) and ss
(10 to 16) and by 7 at ff (15 to 22). With it the calibrated gain of the model
moves by 0.23 dB at most within one process (ss, 12.29 to 12.52 dB). With the
code held from 27 °C the model's gain falls by 1.56 dB at tt, 1.67 dB at ss and
1.50 dB at ff from 0 to 70 °C. Against the searched code it is 0.46 to 0.59 dB
higher at 0 °C and 0.76 to 1.06 dB lower at 70 °C. The reset code falls by
1.54 to 1.56 dB over the same range.

Note that the model reads the held code less well than the searched one. The
transistors' gain at the held code falls by only 1.26 dB at tt, 1.33 dB at ss
and 1.17 dB at ff, and the model is up to 0.39 dB below them (ss at 70 °C),
against 0.175 dB at the searched code. The model's parameters are measured
at the searched code, and where the larger error at a held code comes from was
not traced.

Linearity
---------

``make model-linearity`` runs the model bench at the four corners of
``signoff/emelna.toml`` in both band settings for their parameters, then
sweeps the model alone. Two tones at 2.40 and 2.41 GHz (band 0) or 915 and
916 MHz (band 1) go from −50 to 0 dBm per tone in 2.5 dB steps, and one tone
at 2.40 GHz or 915 MHz from −40 to 0 dBm in 1 dB steps. The records and time
steps are those of the bench. It writes ``build/model/linearity.csv`` with the
band, the weaker tone and the stronger third-order product of each two-tone
level, as the power that the output amplitude would give in 50 Ω, and prints
the 1 dB points and the IIP3 taken at −50 dBm.

You can narrow the run with ``--corners`` and ``--bands`` (for example
``--bands 1``), and simulate lna_core from its schematic with
``--schematic``. Each corner in each band takes 6 to 8 minutes on two cores.

The figures below come from ``python3 model/linearity.py --cores 2
--schematic --corners tt``, with lna_core and bias_filter from their
schematics, on the boards of `Comparison with the transistors`_. They come
from the model, with its parameters from the transistors at tt. Gains are from
the one-tone sweep at −40 dBm, and the IIP3 is taken at −50 dBm per tone as in
the bench.

==== ====== ============== ================= ====================== ============= ==========
Band Corner Frequency      Gain at −40 dBm   Gain 1 dB higher at    P1dB          IIP3 (dBm)
==== ====== ============== ================= ====================== ============= ==========
0    tt     2.40 GHz       13.90 dB          −19.79 dBm             none to 0 dBm −12.44
1    tt     915 MHz        21.45 dB          −29.20 dBm             none to 0 dBm −20.59
==== ====== ============== ================= ====================== ============= ==========

The other corners were not swept in this run. Their IIP3 at −50 dBm per tone
is the one that the model bench prints, given in `Comparison with the
transistors`_.

The model has no compression within the sweep in either setting. Its gate
bias is held by r_bias, so the average current grows with the swing, and it
has no headroom limit at RFOUT, so the exponential keeps expanding the gain.
The transistors would leave weak inversion and meet the supply before such
levels, and they were not swept, so the record above the 1 dB expansion point
describes the model alone, and the model gives no P1dB.

Calibration equations in Python
-------------------------------

``model/equations.py`` gives the steady-state calibration for the cocotb bench
of the logic: the DAC current at a code, the replica drop at a code, the PTAT
target at a temperature, the settled code, and the comparator, which gives 1
when the replica drop exceeds the target. It reads its parameter values from
the defaults in ``model/emelna.va``, so the two cannot drift apart. Each
function takes ``band`` as a keyword (0 by default), which selects R_rep and
the DAC scale of the setting as the model does. Load it by
its path, because ``benches/model.py`` shadows the name ``model`` where the
benches are importable.

Tests
-----

``python3 -m pytest tests/model``, which ``make test`` runs after ``make all``,
checks the compiled model in ngspice and the bench's readers:

- the gain at 2.4 GHz of 8 × 65 µA at n = 1.5 into 250 Ω and 150 fF with the
  gate driven directly, against gm times the load, and at 915 MHz in the
  sub-GHz setting with half the current into 500 Ω,
- the code and replica current of the model's search with its defaults, at
  0, 27 and 70 °C in both settings, against the Python equations,
- the IIP3 of the bare exponential against sqrt(8)·n·U_T, within 0.2 dB,
- parameters out of range, unknown or unreadable, which must fail the bench,
- the fit of n and I0 on synthetic exponentials, the DAC line and its
  sub-GHz scale, the tone records of both settings, the board of each
  setting, the tone amplitudes of a known signal, the IIP3 with unequal tones
  and products in both orders, and readers given missing or garbled ngspice
  output,
- the Python equations against known values and against a search with the
  comparator at six temperatures, in both settings,
- the code held from another temperature and the gain at that code, in both
  settings.
