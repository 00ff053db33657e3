StrongARM comparator
====================

The strongarm cell compares the PTAT target VTGT with the replica drain D_rep
once per clock period. CMP is 1 when V(INP) is above V(INN), so with VTGT on INP
and D_rep on INN a high CMP means that the replica draws more than its target.
The cell decides on the falling edge of CLK and holds CMP until the next
decision, so the search logic can take CMP on the following rising edge.

The inputs are not connected to the latch directly. While CLK is high, two PMOS
switches connect INP and INN to equal hold capacitors C_k of cap_mim_m3_1, and
while CLK is low the switches are open and the latch decides on the held
voltages. The large input pair draws about 0.3 pC of channel charge when it
turns on, which pulls each held input down by more than 100 mV. Because the
charge comes from C_k alone, it does not depend on the source resistances of
VTGT and D_rep, and equal capacitors turn it into a common-mode step.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V, shared with the logic
   * - VSS
     - supply
     - ground
   * - CLK
     - in
     - 1 MHz strobe, decides on the falling edge
   * - INP
     - in
     - VTGT, sampled while CLK is high
   * - INN
     - in
     - D_rep, sampled while CLK is high
   * - CMP
     - out
     - 1 when V(INP) > V(INN) at the last falling edge of CLK

Operation
---------

While CLK is high, the latch nodes XP and XN, the input drains DP and DN and the
common source TAIL are pulled to VDD, and the tail device is off. The switches
track the inputs onto C_k, which has 2.3 pF on each side at the nominal corner
and 2.06 pF at the low capacitor corner. C_k is returned to VDD because both
inputs are referred to the supply.

At the falling edge of CLK an inverter raises HOLD and opens the switches. Two
gate delays later EVAL turns on the tail and releases the precharge. The tail
(M11, W/L = 0.5/1) is weak on purpose, so the input pair integrates in weak
inversion before the cross-coupled NMOS pair takes over. This divides the
mismatch of M3 and M4 by about five at the input. On the schematic the
decision takes 44 to 171 ns at 0.1 mV of input, depending on the corner, and
on the drawn cell's extraction 51 to 196 ns (see the macro notes,
doc/macro.rst, for the drawing).

XP and XN drive two inverters, and their outputs SET and RESETB (RESET inverted
once more) feed a C-element that stores CMP. The C-element changes its state
only when SET and RESETB agree. When the decision is slow, XP and XN sag
together before they separate, and both inverters can switch briefly. A plain
SR latch would pass a short glitch to CMP there, which the C-element does not.

When CLK rises, HOLD falls and the switches close while the latch is still
decided. EVAL then falls, the precharge devices reset the latch, and M12 pulls
TAIL to VDD so that the input pair gives its channel charge back at once. The
charge that returns to the input pins settles within the high phase (see the
next section).

No device carries a bias current. With CLK stopped in either state, the supply
current is leakage only.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Device
     - Size (W/L, µm)
     - Reason
   * - M1, M2
     - nfet_01v8, 120/1, 12 fingers
     - 120 µm² per device gives 0.44 mV of offset sigma for the pair
   * - M3, M4
     - nfet_01v8, 8/0.6
     - their mismatch reaches the input at a fifth of its value
   * - M5, M6
     - pfet_01v8, 4/0.6
     - conduct only after the NMOS pair has regenerated
   * - M11
     - nfet_01v8, 0.5/1
     - weak tail for integration gain
   * - M12
     - pfet_01v8, 1/0.15
     - returns TAIL to VDD in the high phase
   * - MSP, MSN
     - pfet_01v8, 2/0.15
     - settle C_k within the high phase with little injected charge
   * - CKP1, CKP2, CKN1, CKN2
     - cap_mim_m3_1, 24 × 24
     - two units of 1.17 pF on each input

Source impedance
----------------

VTGT may have any source resistance from 100 Ω to 20 kΩ, with D_rep fed
through 2.2 kΩ. The kickback testbench runs both ends of this range. When CLK
rises, the charge held on C_k returns to the pins. In a transient at ss_cold
with both sources at the target, the VTGT pin dipped by 33 mV through 20 kΩ and
was back within 30 µV of its source before the next falling edge, and the D_rep
pin dipped by 6 mV and was back within 0.5 mV after 20 ns. A source
above 20 kΩ leaves more of this step unsettled at the next decision, and you
must run the kickback testbench at that resistance before you use it.

Testbenches
-----------

Both testbenches find the trip point with a slow ramp of V(INP) − V(INN), one
decision per clock cycle. A coarse pass covers ±8 mV in 0.8 mV steps and a fine
pass covers 1.2 mV around the coarse result in 0.05 mV steps, so the trip point
is known within ±0.025 mV. CMP is sampled 20 ns before each rising edge of CLK,
as the logic takes it, and the samples of every pass must rise exactly once.
Otherwise the testbench prints no figure and the row fails. The clock has 2 ns
edges through 500 Ω, and CMP drives a logic input and 10 fF.

The offset testbench (strongarm_offset) drives the inputs from ideal sources
about the target common mode, VDD − 150 mV·T/300.15 K, with mismatch on. The
kickback testbench (strongarm_kickback) has no mismatch. It ramps a reference
copy on ideal sources and two copies fed through the source impedances above,
with 30 fF of wiring on each input, and takes the error as the shift of their
trip points from the reference. Two further copies see an input of ±0.1 mV that
changes sign every cycle. They give the decision time, the supply current, and
the leakage after their clocks stop high at 6 µs and low at 6.5 µs.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``offset_mv``
     - V(INP) − V(INN) at which CMP changes, in mV
   * - ``offset_abs_mv``
     - its magnitude
   * - ``kickback_low_mv``, ``kickback_high_mv``
     - trip shift with 100 Ω and 20 kΩ on VTGT, in mV
   * - ``kickback_mv``
     - the larger magnitude of the two
   * - ``decision_ns``
     - falling CLK at half VDD to CMP past 90 % (rising) or 10 % (falling),
       the slower of the two
   * - ``supply_ua``, ``energy_pj``
     - mean supply current over four clock periods, and the energy per period
   * - ``idle_high_na``, ``idle_low_na``
     - supply current with CLK stopped high or low

You run them from the root of the project::

   signoff sim signoff/emelna.toml strongarm_offset --corner tt --samples 8
   signoff sim signoff/emelna.toml strongarm_kickback

The decks set reltol to 1e-4. At the default, the time-step error alone moved
a decision by several mV. With the maximum step cut from 1 ns to 0.2 ns or
reltol cut to 1e-5, the offset moved by one fine step (0.05 mV) at most.

Results
-------

All results are from the schematic, with junction areas but no internal wire
loads. The tt offset over 8 samples and the kickback, decision and supply rows
of the four corners are also what ``signoff run signoff/emelna.toml`` gives in
CI. The offsets at the other corners, the 32-sample sigma and the five
crossing rows come from ``signoff sim`` runs of the same decks on the same
cell, outside CI.

Offset over 8 samples at each corner (the row takes tt alone), with a 32-sample
run at tt for sigma:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Largest ``offset_abs_mv`` of 8
     - Sigma of ``offset_mv``
   * - tt
     - 0.675
     - 0.71 mV over 32 samples (mean −0.17 mV)
   * - ss_cold
     - 0.625
     -
   * - ss_hot
     - 0.575
     -
   * - ff_hot
     - 0.725
     -

Kickback, decision and supply:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - ``kickback_low_mv``
     - ``kickback_high_mv``
     - ``decision_ns``
     - ``supply_ua``
     - ``energy_pj``
     - ``idle_low_na``
   * - tt
     - 0
     - −0.05
     - 72.4
     - 1.30
     - 1.56
     - 0.55
   * - ss_cold
     - 0
     - −0.10
     - 150.6
     - 1.08
     - 1.16
     - 0.02
   * - ss_hot
     - 0
     - −0.05
     - 125.9
     - 1.15
     - 1.24
     - 0.87
   * - ff_hot
     - 0
     - −0.05
     - 43.5
     - 1.94
     - 2.56
     - 77.2
   * - ss, 1.08 V, 70 C, res low
     - 0
     - −0.05
     - 171.0
     - 1.12
     - 1.21
     - 0.87
   * - ff, 1.08 V, 70 C
     - 0
     - −0.05
     - 123.5
     - 1.23
     - 1.33
     - 45.9
   * - ff, 1.32 V, 0 C
     - 0
     - −0.05
     - 43.7
     - 1.49
     - 1.97
     - 1.60
   * - tt, res high
     - 0
     - −0.05
     - 73.3
     - 1.32
     - 1.59
     - 0.55
   * - tt, res low
     - 0
     - −0.05
     - 71.3
     - 1.28
     - 1.53
     - 0.55

The last five rows are the crossings of the ranges, run once outside CI.
``idle_high_na`` is within 20 % of ``idle_low_na`` at every corner (74.3 nA at
ff_hot). The reference copy trips at +0.025 mV at every corner, which is the
systematic offset within the resolution.

Note that the decision time depends on the overdrive, so a decision on an input
near the offset takes longer. At ss_hot it grew from 102 ns at 0.5 mV to
227 ns at 0.02 mV, and at ss_cold to 235 ns, so the 400 ns limit is reached only
for inputs below about 1 µV.

Noise
-----

Each decision is taken on voltages held on C_k, so its random error comes from
three sources: the input pair while it integrates, the kT/C of the sampling
switches onto C_k, and the noise of D_rep that C_k samples with it. The
testbench strongarm_noise estimates each of them with .noise, adds them as
powers and divides the total by the DAC step of the replica drop at the held
code. The figures are an estimate from .noise on the schematic of the
comparator. Devices are silent in a transient, and no transient with seeded
noise was run.

The testbench first finds the held code as the probe testbench of the tracking
notes does: the code whose drop, with the half cell on, lies just below the
target. The step is the drop at the next code less the drop at that code.

For the pair, one copy of the comparator decides once on 0.1 mV. Its
integration starts where the pair begins to pull DP down after the kick of
EVAL, and ends where DP − DN peaks, because the NMOS latch then takes over and
DP and DN run together again. A second copy is held with CLK low and with the
gates, DP, DN, TAIL, XP and XN forced to the levels that the first copy passes
through halfway into its integration. The gates sit there after the kickback,
and the pair runs in weak inversion. Its differential drain current noise is referred to the gates and weighted by the
window of an integrator of that length, sinc²(π·f·T). Noise that enters the
latch after the window is divided by the gain of the integration (about 14 at
tt) and is left out.

For the sampling, a copy in its sampling phase has both inputs on ideal
sources, and the total noise of GP − GN is the kT/C of both sides. It is
somewhat below the 60 µV of 2.3 pF at tt, because the switch and the pair's
gates add to C_k. For D_rep, a copy in its sampling phase has INN on D_rep and
INP on an ideal source, with PROBE_LOW and then PROBE_HIGH on, and the larger
total noise on GN is kept. The resistance of R_rep and the switch together
samples to kT/C however it is divided, so the testbench subtracts the kT/C of
one side, and what remains is the excess of M1R, M2R, the DAC and the probe
currents. The noise of the SoC's own VTGT source is not included.

Every spectrum is integrated from 1 kHz to 10 GHz. Flicker above 1 kHz is
counted as if it were independent between decisions. At tt, a start at 10 Hz or
at 100 kHz moved the total by less than 3%. A lone unit of R_rep checks that
the kit's poly resistors make their thermal noise in .noise, and the testbench
prints no figure when that unit is more than 10% off 4kTR or when no
integration window is found.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``t_int_ns``
     - length of the integration window
   * - ``noise_pair_mv``
     - input pair over its integration, referred to the gates
   * - ``noise_sample_mv``
     - kT/C of both inputs, differential
   * - ``noise_drep_mv``
     - what D_rep adds beyond the kT/C of its own side
   * - ``noise_mv``
     - the three added as powers
   * - ``step_mv``, ``target_mv``
     - DAC step of the replica drop at the held code, and the target
   * - ``noise_steps``
     - ``noise_mv`` in DAC steps

The own stretch row strongarm_noise holds ``noise_steps`` to at most 0.15 at
every corner. You run it from the root of the project, one folder a corner::

   signoff sim signoff/emelna.toml strongarm_noise --corner tt --out build/noise/tt

The figures below come from one such run at each corner, with lna_core
simulated from its extracted layout and the comparator, the probes and the bias
filter from their schematics. Each run took 65 to 80 s of wall time, the
extraction of lna_core included.

.. list-table::
   :header-rows: 1
   :widths: 13 8 11 12 11 11 11 11 12

   * - Corner
     - Code
     - Step, mV
     - Window, ns
     - Pair, mV
     - kT/C, mV
     - D_rep, mV
     - Total, mV
     - Total, steps
   * - tt
     - 15
     - 4.61
     - 9.3
     - 0.114
     - 0.052
     - 0.104
     - 0.163
     - 0.035
   * - ss_cold
     - 10
     - 5.00
     - 16.0
     - 0.102
     - 0.046
     - 0.072
     - 0.133
     - 0.027
   * - ss_hot
     - 15
     - 5.17
     - 17.7
     - 0.127
     - 0.053
     - 0.101
     - 0.171
     - 0.033
   * - ff_hot
     - 22
     - 4.20
     - 6.5
     - 0.132
     - 0.060
     - 0.121
     - 0.189
     - 0.045

The pair and D_rep each give about 0.1 mV, and kT/C about half that, so the
total is 0.13 to 0.19 mV (0.027 to 0.045 step). The offset is not part of it,
because it is static and shifts the window of every code alike.

Chatter of tracking
~~~~~~~~~~~~~~~~~~~

A held code moves when both decisions of a check read the same way. The script
``benches/chatter_rate.py`` models each decision as its true sign plus
Gaussian noise of σ steps, with drop(c) at PROBE_LOW and drop(c + 1.5) at
PROBE_HIGH. It solves a Markov chain over the codes found at each regular
check, in which a check that steps is repeated until one holds, and gives the
moves per 1000 regular checks. The rate is highest a quarter step inside the
window, where the windows of two codes overlap and each of them is a quarter
step from its edge. At a window edge the target sits on one code's edge, but
the neighbouring code holds it half a step inside.

=================== ================ =====================
σ, steps            At a window edge A quarter step inside
=================== ================ =====================
0.1                 0.00057          6.2
0.3                 96               254
=================== ================ =====================

The worst rate reaches 1 per 1000 checks at σ = 0.081 step. At the estimates
above it is 1.4 × 10⁻⁵ per 1000 checks at ff_hot and below 10⁻⁹ at the other
corners, so tracking needs no second agreeing check for this noise. You run the
script on the logs of the runs above, or on a noise of your own with
``--sigma``::

   python3 benches/chatter_rate.py build/noise/*/spec/strongarm_noise/*/run.log
   python3 benches/chatter_rate.py --sigma 0.1
