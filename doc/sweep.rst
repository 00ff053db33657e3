Calibration sweep over 30 samples
=================================

The search sets the bias code so that the replica's load drop equals the PTAT
target, and the code that it must reach moves with the mismatch between M_b,
M1r and M1 and with the DAC units. CI judges the calibration over 8 fixed-seed
samples at each corner. The sweep runs the calib bench over 30 fixed-seed
samples at each of the four corners of the specification, 120 runs in all, to
show the spread of the calibrated gain and how close the search comes to the
ends of the code range. Its configuration, ``sweeps/sweep.toml``, sits outside
``signoff/``, so CI never runs it, and you start it from make::

   make sweep

The target builds everything, runs ``signoff run sweeps/sweep.toml`` on four
cores (``SWEEP_CORES``) with lna_core simulated from its extracted layout, and
keeps the console output in ``build/sweep.log``. ``make sweep CORE_LAYOUT=``
simulates the core from its schematic instead. The figures
are in ``build/signoff/sweep/report.json`` and, per run, in
``build/signoff/sweep/spec/values.csv``.

Corners and rows
----------------

======= ======= ====== =========== ============
Corner  Process Supply Temperature Res and cap
======= ======= ====== =========== ============
tt      tt      1.2 V  27 °C       nominal
ss_cold ss      1.08 V 0 °C        high
ss_hot  ss      1.08 V 70 °C       high
ff_hot  ff      1.32 V 70 °C       low
======= ======= ====== =========== ============

Every row covers the four corners and 30 samples, and every row but
``logic_loaded`` is a stretch row. The gain rows come in pairs, one with a low
bound and one with a high bound, so that the report holds both ends of each
spread, and two goals record the spreads.

================= ================== =================================
Row               Figure             Bound
================= ================== =================================
logic_loaded      ``reset_code``     16 (binding)
function          ``gain_db``        at least 10 dB
gain_peak         ``gain_db``        at most 30 dB (picks the highest)
uncal_floor       ``gain_uncal_db``  at least 0 dB (picks the lowest)
uncal_peak        ``gain_uncal_db``  at most 30 dB (picks the highest)
final_code        ``final_code``     3 to 28
drop_error        ``drop_error_mv``  at most 15 mV
cal_time          ``cal_time_us``    at most 10 µs
================= ================== =================================

A search that ends within two codes of either end (code 2 or below, or 29 or
above) counts as a miss.

Results on the extracted core
-----------------------------

These figures come from one run of ``make sweep`` at commit f405967 on the
board of Lg 7.7 nH and Ls 1.9 nH, with IREF sunk through the kit NMOS mirror
of ``benches/iref_sink.spice``. lna_core was simulated from its extracted
layout (capacitance only) and the bias filter and comparator from their
schematics. The run ended SIGNOFF PASS in 47 min 41 s of wall time on four
cores, with 11 154 s of CPU time, about 93 s for each calib run. It was made
before the tracking probes and the gated comparator strobe were added to the
whole circuit. Those come in a later commit, and the search, the core and the
board are the same. A spread is the highest minus the lowest value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated gain (dB)
     - Spread (dB)
     - Uncalibrated gain (dB)
     - Spread (dB)
     - Codes
     - Worst drop error (mV)
   * - tt
     - 11.70 to 13.35
     - 1.65
     - 12.52 to 13.52
     - 1.00
     - 11 to 19
     - 3.27
   * - ss_cold
     - 11.70 to 13.21
     - 1.51
     - 13.24 to 14.21
     - 0.97
     - 7 to 14
     - 3.17
   * - ss_hot
     - 11.69 to 13.04
     - 1.36
     - 11.97 to 12.96
     - 0.99
     - 12 to 19
     - 3.52
   * - ff_hot
     - 11.91 to 13.23
     - 1.32
     - 11.50 to 12.18
     - 0.68
     - 19 to 26
     - 3.23
   * - All
     - 11.69 to 13.35
     - 1.66
     - 11.50 to 14.21
     - 2.72
     - 7 to 26
     - 3.52

Every run meets every row, and the search time is 7.902 µs in every run. The
calibrated gain spreads by 1.66 dB over the 120 runs, against 2.72 dB without
calibration (goals ``calibrated_gain_spread_db`` and
``uncalibrated_gain_spread_db`` of ``report.json``). The codes span 7 to 26,
so no search ends within two codes of either end. The worst drop error is
3.52 mV (ss_hot, sample 16).

The mismatch of a sample moves the code by about the same amount at each
corner. Sample 13 gives the highest code at every corner, four or five codes
above the corner's median, and sample 12 the lowest at every corner (tied with
others at ss_cold and ff_hot), two or three codes below it.

Sample 16 gives the lowest calibrated gain at every corner (11.69 dB at
ss_hot), 0.69 to 0.99 dB below the median of its corner, with a code one or
two below the median. On the earlier board the lowest sample showed the same
pattern, and there its replica drew more current than an eighth of M1 would at
the same gate voltage, so the search stopped low and left the main stage
biased low. That mismatch between M1 and the replica is what the search cannot
see. For sample 16 this was not checked. The core_match row of
``signoff/emelna.toml`` measures the same mismatch over 8 samples (σ/mean 6.8%
on the extracted core).

Against the records of the earlier board (Lg 8 nH, Ls 1.5 nH, with an ideal
IREF source), the calibrated gain spread fell from 2.17 to 1.66 dB and the
uncalibrated one from 2.86 to 2.72 dB. The two changes were made together, so
this sweep does not separate the part of the board from that of the IREF
mirror.

Results on the schematic
------------------------

These figures were not run again. They stay from the earlier board (Lg 8 nH,
Ls 1.5 nH) with an ideal IREF source, so they cannot be compared figure by
figure with the extracted results above. They come from ``make sweep
CORE_LAYOUT=``, which runs ``signoff run sweeps/sweep.toml`` with the core
simulated from its schematic. The schematic has the same R_D and DAC as the
drawn core.
A spread is the highest minus the lowest value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated gain (dB)
     - Spread (dB)
     - Uncalibrated gain (dB)
     - Spread (dB)
     - Codes
     - Worst drop error (mV)
     - Worst cal time (µs)
   * - tt
     - 14.07 to 14.88
     - 0.81
     - 14.05 to 15.14
     - 1.08
     - 10 to 18
     - 2.95
     - 7.902
   * - ss_cold
     - 13.68 to 14.84
     - 1.17
     - 14.93 to 16.09
     - 1.16
     - 6 to 12
     - 3.87
     - 7.902
   * - ss_hot
     - 13.78 to 14.55
     - 0.77
     - 13.71 to 14.75
     - 1.04
     - 11 to 18
     - 2.34
     - 7.902
   * - ff_hot
     - 13.96 to 14.60
     - 0.64
     - 12.78 to 13.74
     - 0.96
     - 18 to 25
     - 3.42
     - 7.902
   * - All
     - 13.68 to 14.88
     - 1.20
     - 12.78 to 16.09
     - 3.30
     - 6 to 25
     - 3.87
     - 7.902

Every run meets every row. The calibrated gain spreads by 1.20 dB over the 120
runs, against 3.30 dB without calibration. The lowest calibrated gain is
13.68 dB (ss_cold, sample 9) and the highest 14.88 dB (tt, sample 10).

The searches end on codes 6 to 25, and no search ends within two codes of
either end. The lowest code is 6 (ss_cold, sample 2) and the highest 25
(ff_hot, sample 6). Sample 2 gives the lowest code at every corner, and
samples 6 and 14 the highest, so the mismatch of a sample moves the code by
about the same amount at each corner. Over the 30 samples of one corner the
code spans 6 to 8 codes.

The worst drop error is 3.87 mV (ss_cold, sample 20). The search time is the
same 7.902 µs in every run, because the search takes a fixed number of CLK
periods.

Trim search codes in both band settings
---------------------------------------

``make sweep-codes`` runs only the rf bench of ``sweeps/sweep.toml`` over the
same 30 samples at the four corners, in both band settings (rows search_code
and search_code_subghz, codes 3 to 28). The rf bench's trim search finds the
code whose replica drop is nearest the target from operating points, which is
the code that calib's search ends on within a step, in a few seconds a run.
It was run on the drawing with the BAND strap, the DAC of a reference of two
units and a half cell with 7 base units, and the boards of Lg 7.7 nH and Ls
1.9 nH (2.4 GHz) and Lg 58 nH and Ls 0.3 nH (sub-GHz), with lna_core
extracted:

======= ============== ==============
Corner  2.4 GHz codes  sub-GHz codes
======= ============== ==============
tt      10 to 15       9 to 14
ss_cold 6 to 11        6 to 11
ss_hot  10 to 15       10 to 14
ff_hot  15 to 21       13 to 19
======= ============== ==============

Every search of the 240 ends at least six codes from either end of the range.
