Calibration sweep over 30 samples
=================================

.. note::

   The figures below were run with the earlier board, Lg of 8 nH and Ls of
   1.5 nH. The board is now Lg 7.7 nH and Ls 1.9 nH, chosen to meet the
   stretch IIP3 (see the design failures). That change moves the gain, noise
   figure and S11 at 2.4 GHz by a few tenths of a dB and leaves the DC and
   calibration figures as they are. These records were not run again on the
   new board.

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
cores with lna_core simulated from its extracted layout, and keeps the console
output in ``build/sweep.log``. ``make sweep CORE_LAYOUT=`` simulates the core
from its schematic instead. Each run takes about 75 s of ngspice time on the
extracted core and 27 s on the schematic, and the whole sweep on 8 cores about
25 minutes on the extracted core. The figures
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
final_code        ``final_code``     2 to 29
drop_error        ``drop_error_mv``  at most 15 mV
cal_time          ``cal_time_us``    at most 10 µs
================= ================== =================================

A search that ends within two codes of either end counts as a miss.

Results on the extracted core
-----------------------------

These figures come from ``make sweep SWEEP_CORES=8``, with lna_core simulated
from its extracted layout and the bias filter and comparator from their
schematics. A spread is the highest minus the lowest value.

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
     - 12.20 to 13.84
     - 1.64
     - 12.84 to 13.96
     - 1.12
     - 11 to 18
     - 3.31
   * - ss_cold
     - 11.67 to 13.63
     - 1.96
     - 13.60 to 14.64
     - 1.03
     - 6 to 13
     - 3.38
   * - ss_hot
     - 11.96 to 13.46
     - 1.51
     - 12.43 to 13.42
     - 0.99
     - 12 to 18
     - 3.23
   * - ff_hot
     - 12.52 to 13.66
     - 1.13
     - 11.78 to 12.62
     - 0.85
     - 18 to 26
     - 2.99
   * - All
     - 11.67 to 13.84
     - 2.17
     - 11.78 to 14.64
     - 2.86
     - 6 to 26
     - 3.38

Every run meets every row, and the search time is 7.902 µs in every run. The
calibrated gain spreads by 2.17 dB over the 120 runs, against 2.86 dB without
calibration. The 2.5 dB goal of the specification is judged in CI over 8
samples, where it is 1.77 dB. The codes span 6 to 26, so no search ends within
two codes of either end.

Note that on the extracted core the random part of the spread is larger than
on the schematic. Sample 28 gives the lowest calibrated gain at every corner
(11.67 dB at ss_cold), about 1 dB below the median of its corner, and the lowest code of
each corner. Its replica draws more current than an eighth of M1 would at the
same gate voltage, so the search stops low and leaves the main stage biased
low. That mismatch between M1 and the replica is what the search cannot see. The core_match row shows the same thing over 8 samples
(σ/mean 6.8% on the extracted core against 4.8% on the first cut's schematic).
In the extraction every finger is a device with its own mismatch draw, and
this was not traced further.

Results on the schematic
------------------------

These figures come from ``make sweep CORE_LAYOUT=``, which runs
``signoff run sweeps/sweep.toml`` with the core simulated from its schematic.
The schematic has the same R_D and DAC as the drawn core, and Lg of 8 nH.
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
