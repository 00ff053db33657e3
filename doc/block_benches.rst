Bias chain block benches
========================

The bias chain sets the current of the amplifier through three ratios. The DAC
current flows into the cascoded diode M_b, the replica M1r copies M_b, and the
main stage M1 copies eight replica units. Three DC testbenches check these
ratios on the leaf schematics, one for each of findings R1, R4 and R8 of the
design review of the architecture. They are plain ngspice decks that signoff
runs with its own models, corner, supply and mismatch seed.

Every bench feeds the core from VDD, sinks 10 µA from IREF through 5 MΩ, and
drives CODE, HALF and PD through 1 kΩ. Where lna_core is used, FILT is tied to
VB through bias_filter, and the 50 Ω antenna and RFS reach ground through the
off-core inductor model of the other benches (1.5 Ω at DC in Ls). You run a bench from the
project's root, for example::

   signoff sim signoff/emelna.toml replica_dc --at vdd=1.08,1.32
   signoff sim signoff/emelna.toml dac_steps --corner tt --samples 8

Benches
-------

replica_dc (R1)
   lna_core with bias_filter at codes 0 (HALF low), 12 and 31 (HALF high).
   It prints ``ratio``, which is I(M1r)/I(M_b), the drains of M_b (node NB), M1r
   (DR1) and M1 (DM) in mV, and ``drain_spread_mv``, the largest difference
   between the three drains. Every code is judged, at every corner and at 1.08 V
   and 1.32 V.

dac_steps (R4)
   bias_dac into lna_replica, with HALF low, stepped through all 32 codes by
   alterparam. The replica current is read at the replica's own supply pin,
   which carries only the R_rep current, and is printed as ``replica_ua`` at each
   code. The LSB is the mean step from code 0 to code 31. ``carry_worst_lsb`` is
   the step farthest from 1 LSB among the carries (every step onto an even
   code), and ``dnl_worst_lsb`` is the largest deviation of a step from 1 LSB
   over every code. ``range_low`` and ``range_high`` are the currents at codes 0
   and 31 over the nominal 67 µA.

core_match (R8)
   lna_core with bias_filter at code 12 with HALF high. The main current
   ``main_ua`` is taken through a 0 V source in series with RFS, and
   ``main_ratio`` is that current over eight times the M1r current.

Note that replica_dc and core_match read the currents of M_b and M1r from the
kit's transistor instances inside lna_replica. These names exist only in the
schematic netlist, so once lna_core is drawn you must run these two benches
with ``--schematic`` or give them port probes.

A run keeps its mismatch draw across alterparam and reset, so every code of a
dac_steps sample sees the same units.

Rows
----

=============== ============================ ============== ========================
Row             Figure                       Bound          Runs
=============== ============================ ============== ========================
replica_ratio   replica_dc.ratio             0.85 to 1.15   4 corners, 1.08, 1.32 V
replica_drains  replica_dc.drain_spread_mv   at most 50 mV  4 corners, 1.08, 1.32 V
dac_carry       dac_steps.carry_worst_lsb    0.7 to 1.3     tt, 8 samples
dac_dnl         dac_steps.dnl_worst_lsb      at most 0.3    tt, 8 samples
dac_range_low   dac_steps.range_low          at most 0.6    tt, 8 samples
dac_range_high  dac_steps.range_high         at least 1.65  tt, 8 samples
core_match      core_match.main_ratio        σ/mean ≤ 0.059 tt, 8 samples
core_match_band core_match.main_ratio        0.85 to 1.15   tt, 8 samples
=============== ============================ ============== ========================

Every row is a stretch row, because the specification sets no limit on these
ratios. The drain bound and the carry bound come from findings R1 and R4. The
σ bound of core_match is the 5.9% of current that the emelna architecture
(section Gain spread) carries for M1r against M1, and the DAC range bounds are
those of its section Budgets.

Results
-------

All figures are from the schematic netlists with estimated wire loads, taken
from ``signoff run signoff/emelna.toml`` as CI runs it on a clean clone. The
replica_dc figures cover codes 0, 12 and 31 at each corner and supply.

================== ================================= ================ =============
Figure             Run                               Value            Result
================== ================================= ================ =============
ratio              tt, 1.08 and 1.32 V               0.945 to 0.998   met
ratio              ss_cold and ss_hot, both supplies 0.945 to 0.985   met
ratio              ff_hot, both supplies             0.951 to 1.046   met
drain_spread_mv    tt, worst (1.08 V, code 31)       31.8             met
drain_spread_mv    ss_cold, worst (1.08 V, code 31)  36.9             met
drain_spread_mv    ss_hot, worst (1.08 V, code 31)   44.1             met
drain_spread_mv    ff_hot, worst (1.08 V, code 31)   20.6             met
carry_worst_lsb    tt, 8 samples                     0.864 to 1.220   met
dnl_worst_lsb      tt, 8 samples                     0.069 to 0.220   met
range_low          tt, 8 samples                     0.453 to 0.647   1 of 8 missed
range_high         tt, 8 samples                     1.429 to 1.966   4 of 8 missed
main_ratio         tt, 8 samples, σ/mean             0.048            met
main_ratio         tt, 8 samples                     0.941 to 1.057   met
main_ua            tt, 8 samples                     501 to 561 µA    printed
================== ================================= ================ =============

The bias device M_b sits under M2b, three M2r units wide. M2b has VB on its
drain, about 0.3 V where M2r and M2 have near 1 V, so drain-induced barrier
lowering raises its threshold, and the extra width returns about 40 mV of gate
voltage. An earlier M2b of one M2r unit left the drain of M_b 61 mV from the
others at ff_hot and 1.32 V (see the design failures). The drains of M1r and M1
agree within 3 mV in every run, so the main to replica ratio does not depend on
the M_b drain.

The DAC range rows miss because the mismatch between M_b and M1r alone spreads
the replica current by about 9% from sample to sample. The calib runs over
every corner and sample still end on codes 5 to 25. The standard deviation of
the carry over the 8 samples points to a unit σ near 2%, above the 1.5% that
finding R4 asks for, while every carry stays within 1 ± 0.3 LSB. Eight samples
estimate σ only to about ±30%.
