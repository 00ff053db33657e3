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

All figures are from the schematic netlists with estimated wire loads. The
core_match runs at ss_cold, ss_hot and ff_hot were made with ``--corner`` and
``--samples 8`` on the tt rows.

================== ================================= ================ =============
Figure             Run                               Value            Result
================== ================================= ================ =============
ratio              tt, both supplies, every code     1.021 to 1.067   met
ratio              ss_cold and ss_hot, every run     1.008 to 1.039   met
ratio              ff_hot 1.08 V, every code         1.064 to 1.103   met
ratio              ff_hot 1.32 V, code 0             1.150            missed
drain_spread_mv    tt 1.32 V, code 0                 37.9             met
drain_spread_mv    ss_hot 1.32 V, code 0             30.1             met
drain_spread_mv    ss_cold 1.32 V, code 0            27.4             met
drain_spread_mv    ff_hot 1.08 V, code 0             41.9             met
drain_spread_mv    ff_hot 1.32 V, code 0             60.7             missed
drain_spread_mv    ff_hot 1.32 V, code 12            52.4             missed
carry_worst_lsb    tt, 8 samples                     0.899 to 1.219   met
dnl_worst_lsb      tt, 8 samples                     0.090 to 0.219   met
range_low          tt, 8 samples                     0.579 to 0.675   5 of 8 missed
range_high         tt, 8 samples                     1.674 to 1.914   met
main_ratio         tt, 8 samples, σ/mean             0.0475           met
main_ratio         tt, 8 samples                     0.939 to 1.053   met
main_ratio         ss_cold, 8 samples, σ/mean        0.0544           met
main_ratio         ss_hot, 8 samples, σ/mean         0.0434           met
main_ratio         ff_hot, 8 samples, σ/mean         0.0374           met
main_ratio         other corners, 24 samples         0.932 to 1.064   met
main_ua            tt, 8 samples                     579 to 646 µA    printed
================== ================================= ================ =============

The drain spread lies between M_b and the other two drains, which agree within
3.1 mV in every run. The cascode M2b above M_b has VB on its drain, about 0.3 V
of VDS, while M2r and M2 have about 0.95 V. At L = 0.15 µm drain-induced barrier
lowering then puts the threshold of M2b 37 mV (tt) to 65 mV (ff_hot) above that
of M2r at 1.32 V and code 0, so NB sits below DR1 and DM and the gap grows with
the supply. Because DR1 and DM agree, the miss moves I(M1r)/I(M_b), which the
search absorbs in its code, and not the main to replica ratio.

Without mismatch the carries of dac_steps are within 0.03 LSB of one step at
every corner, so the carry figure over the samples is the mismatch of the
units. The standard deviation of the MSB carry over the 8 samples is 0.115 LSB,
which points to a unit σ near 2.1%, above the 1.5% that finding R4 asks for.
Eight samples estimate σ only to about ±30%.
