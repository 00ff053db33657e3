Bias chain block benches
========================

The bias chain sets the current of the amplifier through three ratios. The DAC
current flows into the cascoded diode M_b, the replica M1r copies M_b, and the
main stage M1 copies eight replica units. Three DC testbenches check these
ratios on lna_core, one for each of findings R1, R4 and R8 of the
design review of the architecture. They are plain ngspice decks that signoff
runs with its own models, corner, supply and mismatch seed.

Every bench feeds lna_core from VDD, sinks 10 µA from IREF through a kit NMOS
mirror (benches/iref_sink.spice), and
drives CODE, HALF and PD through 1 kΩ. FILT is tied to VB through bias_filter,
and the 50 Ω antenna and RFS reach ground through the off-core inductor model
of the other benches (1.5 Ω at DC in Ls). The currents are read through 0 V
sources where the core's pins join one level up: IDAC to VB carries the DAC
current, which is the current of M_b, and VDD to VREP carries the replica
current through R_rep. The drains are read at the named nets NB, DR1 and DM of
lna_core, which the layout labels, so the benches run alike on the schematic
and on the extracted core. You run a bench from the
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
   lna_core with bias_filter, with HALF low, stepped through all 32 codes by
   alterparam. The replica current is read at VREP and printed as
   ``replica_ua`` at each code. The LSB is the mean step from code 0 to code 31. ``carry_worst_lsb`` is
   the step farthest from 1 LSB among the carries (every step onto an even
   code), and ``dnl_worst_lsb`` is the largest deviation of a step from 1 LSB
   over every code. ``range_low`` and ``range_high`` are the currents at codes 0
   and 31 over the nominal 75 µA (150 mV across R_rep of 2.0 kΩ).

core_match (R8)
   lna_core with bias_filter at code 12 with HALF high. The main current
   ``main_ua`` is taken through a 0 V source in series with RFS, and
   ``main_ratio`` is that current over eight times the M1r current.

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

All figures are from the ``signoff run signoff/emelna.toml`` of the clean-clone
CI run given in the README, with lna_core simulated from its extracted layout
and the bias filter from its schematic. The replica_dc figures cover codes 0, 12
and 31 at each corner and supply.

================== ================================= ================ =============
Figure             Run                               Value            Result
================== ================================= ================ =============
ratio              tt, 1.08 and 1.32 V               0.947 to 0.996   met
ratio              ss_cold and ss_hot, both supplies 0.945 to 0.984   met
ratio              ff_hot, both supplies             0.957 to 1.035   met
drain_spread_mv    tt, worst (1.08 V)                31.0             met
drain_spread_mv    ss_cold, worst (1.08 V)           35.5             met
drain_spread_mv    ss_hot, worst (1.08 V)            42.6             met
drain_spread_mv    ff_hot, worst (1.08 V)            20.7             met
carry_worst_lsb    tt, 8 samples                     0.893 to 1.124   met
dnl_worst_lsb      tt, 8 samples                     0.038 to 0.124   met
range_low          tt, 8 samples                     0.504 to 0.563   met
range_high         tt, 8 samples                     1.439 to 1.595   8 of 8 missed
main_ratio         tt, 8 samples, σ/mean             0.038            met
main_ratio         tt, 8 samples                     0.904 to 0.990   met
main_ua            tt, 8 samples                     513 to 577 µA    printed
================== ================================= ================ =============

The bias device M_b sits under M2b, three M2r units wide. M2b has VB on its
drain, about 0.3 V where M2r and M2 have near 1 V, so drain-induced barrier
lowering raises its threshold, and the extra width returns about 40 mV of gate
voltage. An earlier M2b of one M2r unit left the drain of M_b 61 mV from the
others at ff_hot and 1.32 V (see the design failures).

The top of the DAC range misses because the mismatch between M_b and M1r alone
spreads the replica current by about 9% from sample to sample, and because the
nominal current rose by 12% when R_D was lowered. The calib runs over every
corner and sample still end on codes 8 to 26, at least five codes from either
end.

The σ/mean of main_ratio over 8 samples was 6.8% on the extracted core before
the IREF mirror and the GREF pin were added, and is 3.8% since, with nothing
changed in its path. Those parts add devices to the netlist, which changes the
mismatch draw that each device receives, so the two figures are two draws of 8
samples, each known only to about ±25%. ``make core-match-samples`` runs the
same bench over 30 samples at tt on the extracted core. Its σ/mean is 4.5%,
known to about ±13%, with main_ratio from 0.867 (sample 16) to 1.051 and a mean
of 0.962. Its first 8 samples are those of the signoff run and give 3.8% again.
The 30-sample figure is therefore nearer 3.8% than 6.8%, and it meets the
5.9% bound. Every sample stays inside the 0.85 to 1.15 band, the lowest 1.7%
above its lower end. In the extraction every finger of M1 and M1r is a device
with its own mismatch draw, which matches the area of one device.
