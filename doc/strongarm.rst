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
mismatch of M3 and M4 by about five at the input. The decision takes 44 to
171 ns at 0.1 mV of input, depending on the corner.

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
