Crossing runs
=============

.. note::

   The figures below were run with the earlier board, Lg of 8 nH and Ls of
   1.5 nH. The board is now Lg 7.7 nH and Ls 1.9 nH, chosen to meet the
   stretch IIP3 (see the design failures). That change moves the gain, noise
   figure and S11 at 2.4 GHz by a few tenths of a dB and leaves the DC and
   calibration figures as they are. These records were not run again on the
   new board.

The four corners of the specification pair the slow process with the low
supply and high passives, and the fast process with the high supply and low
passives. The ranges of the specification also allow the other pairings, so
the shortest bench of each block is run once more at six crossings before the
corners are taken as closed. These runs are too long for CI, so their
configuration, ``sweeps/crossings.toml``, sits outside ``signoff/`` and you
start it from make::

   make crossings

The target builds everything, runs ``signoff run sweeps/crossings.toml`` on
four cores with lna_core simulated from its extracted layout, and keeps the
console output in ``build/crossings.log``. ``make crossings CORE_LAYOUT=``
simulates the core from its schematic instead. The
figures of every run are in ``build/signoff/crossings/report.json`` and, per
crossing, in ``build/signoff/crossings/spec/values.csv``.

Crossings
---------

========================== ======= ====== =========== ============
Crossing                   Process Supply Temperature Res and cap
========================== ======= ====== =========== ============
ss_hot_low_rc              ss      1.08 V 70 °C       low
ff_hot_low_supply          ff      1.08 V 70 °C       low
ff_cold                    ff      1.32 V 0 °C        low
ff_cold_low_supply_high_rc ff      1.08 V 0 °C        high
tt_high_rc                 tt      1.2 V  27 °C       high
tt_low_rc                  tt      1.2 V  27 °C       low
========================== ======= ====== =========== ============

Benches and bounds
------------------

The benches are those of ``signoff/emelna.toml``, unchanged, and each row
holds its figure to the bound that the specification or
``signoff/emelna.toml`` sets. Every row is a stretch row except
``logic_loaded``, which checks that the search logic was loaded and reset
(code 16 at the end of power-down). dac_steps and core_match turn on the
statistical models, which signoff runs only over two or more samples, so these
two benches take the 8 fixed seeds of ``signoff/emelna.toml`` at each crossing.
Every other bench runs once, without mismatch.

============= =========================== ========================
Bench         Figure                      Bound
============= =========================== ========================
calib         ``gain_db``                 at least 10 dB
calib         ``final_code``              2 to 29
calib         ``drop_error_mv``           at most 15 mV
calib         ``cal_time_us``             at most 10 µs
rf            ``nf_db``                   at most 6 dB
rf            ``s11_db``                  at most −7 dB
rf            ``k_min``                   above 1
rf            ``delta_max``               below 1
replica_dc    ``ratio``                   0.85 to 1.15
replica_dc    ``drain_spread_mv``         at most 50 mV
dac_steps     ``carry_worst_lsb``         0.7 to 1.3
core_match    ``main_ratio``              0.85 to 1.15
filter_settle ``settle_us``               at most 2.0 µs
filter_settle ``gate_offset_mv``          −1 to 1 mV
============= =========================== ========================

A search that ends within two codes of either end counts as a miss, because a
small shift of the corner would leave it no trim range.

calib also prints ``gain_uncal_db``, the gain at the reset code, which is
recorded beside the calibrated gain and has no bound of its own.

The filter settling bench
~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/filter_settle.sp`` holds lna_core with bias_filter at the reset code
10000 (HALF low), with the same drivers, reference, antenna, off-core
inductors and 150 fF next stage as replica_dc. PD falls at 0.5 µs with a 2 ns
edge through 1 kΩ, and the run lasts 6 µs. The bench prints:

================== ============================================================
Figure             Meaning
================== ============================================================
``settle_us``      time from PD falling until the main gate
                   (G, probed as ``xcore.g``) last enters a band of 1 mV
                   around its value at the end of the run
``gate_offset_mv`` main gate minus V_B at the end of the run
``gate_drift_mv``  change of the main gate over the last microsecond, which
                   shows that the end of the run is settled
================== ============================================================

Results on the extracted core
-----------------------------

These figures come from ``make crossings``, which runs ``signoff run
sweeps/crossings.toml`` with lna_core simulated from its extracted layout and
the bias filter and comparator from their schematics. The columns are as in
the schematic table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Uncalibrated gain (dB)
     - Final code
     - Drop error (mV)
     - NF (dB)
     - S11 (dB)
     - K
     - abs(delta)
     - Replica ratio
     - Drain spread (mV)
     - Carry (LSB)
     - Core match
     - Settle time (µs)
   * - ss_hot_low_rc
     - 13.09
     - 11.37
     - 26
     - 1.76
     - 5.17
     - −20.2
     - 9.20
     - 0.73
     - 0.940 to 0.965
     - 40.4
     - 0.88 to 1.07
     - 0.910 to 1.062
     - 1.41
   * - ff_hot_low_supply
     - 13.07
     - 11.76
     - 24
     - 0.35
     - 4.97
     - −18.6
     - 5.56
     - 0.71
     - 0.957 to 0.998
     - 21.2
     - 0.88 to 1.07
     - 0.912 to 1.058
     - 1.37
   * - ff_cold
     - 13.25
     - 13.52
     - 14
     - 1.56
     - 4.09
     - −19.5
     - 5.97
     - 0.71
     - 1.005 to 1.049
     - 22.2
     - 0.86 to 1.08
     - 0.892 to 1.071
     - 1.48
   * - ff_cold_low_supply_high_rc
     - 12.77
     - 14.40
     - 8
     - 0.33
     - 4.58
     - −17.0
     - 4.93
     - 0.76
     - 0.957 to 1.003
     - 20.5
     - 0.87 to 1.09
     - 0.893 to 1.072
     - 1.34
   * - tt_high_rc
     - 13.13
     - 14.14
     - 11
     - 2.36
     - 4.93
     - −18.0
     - 6.67
     - 0.77
     - 0.958 to 0.985
     - 26.8
     - 0.87 to 1.07
     - 0.899 to 1.069
     - 1.77
   * - tt_low_rc
     - 13.50
     - 12.74
     - 20
     - 1.51
     - 4.47
     - −20.3
     - 7.84
     - 0.72
     - 0.958 to 0.985
     - 23.6
     - 0.87 to 1.07
     - 0.899 to 1.069
     - 1.47

The search time is 7.90 µs at every crossing. No figure misses its bound.
Against the schematic, the extracted core loses about 1 dB of gain and gains
about 0.4 dB of noise figure, and its input match is centred in the band,
because Lg was chosen again for the extracted gate capacitance (see
``doc/layout.rst``). The settling time reaches 1.77 µs at tt_high_rc
(bound 2.0 µs), and the final codes are the same as on the schematic.

Because ss_hot_low_rc ends highest, calib was also run there over the 8 fixed
seeds of CI, on the extracted core (``signoff sim sweeps/crossings.toml calib
--corner ss_hot_low_rc --samples 8``). The searches ended on codes 22 to 28
with calibrated gains of 12.67 to 13.57 dB, so none came within two codes of
the top, but the margin there is the smallest of any run. A 30-sample run at
this crossing was not made.

Results on the schematic
------------------------

These figures come from ``make crossings CORE_LAYOUT=``, which runs
``signoff run sweeps/crossings.toml`` with the core simulated from its
schematic. Lg (8 nH) is chosen for the extracted gate capacitance, so on the
schematic the input match is centred above the band and S11 is worse than on
the extracted core.
The replica ratio is the range over codes 0, 12 and 31, the drain spread is
the worst of those codes, and the carry and core match are the range over the
8 samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Uncalibrated gain (dB)
     - Final code
     - Drop error (mV)
     - Cal time (µs)
     - NF (dB)
     - S11 (dB)
     - K
     - abs(delta)
     - Replica ratio
     - Drain spread (mV)
     - Carry (LSB)
     - Core match
     - Settle time (µs)
   * - ss_hot_low_rc
     - 14.04
     - 12.60
     - 26
     - 1.69
     - 7.90
     - 4.76
     - −13.1
     - 9.48
     - 0.69
     - 0.940 to 0.965
     - 41.0
     - 0.88 to 1.10
     - 0.947 to 1.051
     - 1.32
   * - ff_hot_low_supply
     - 14.06
     - 12.83
     - 24
     - 0.28
     - 7.90
     - 4.54
     - −13.6
     - 5.71
     - 0.68
     - 0.956 to 0.998
     - 21.4
     - 0.88 to 1.10
     - 0.948 to 1.044
     - 1.27
   * - ff_cold
     - 14.35
     - 14.60
     - 14
     - 1.60
     - 7.90
     - 3.80
     - −12.7
     - 6.33
     - 0.68
     - 1.005 to 1.049
     - 22.0
     - 0.87 to 1.11
     - 0.935 to 1.053
     - 1.38
   * - ff_cold_low_supply_high_rc
     - 14.05
     - 15.61
     - 8
     - 0.34
     - 7.90
     - 4.10
     - −13.2
     - 5.08
     - 0.73
     - 0.957 to 1.003
     - 20.7
     - 0.87 to 1.12
     - 0.936 to 1.055
     - 1.47
   * - tt_high_rc
     - 14.35
     - 15.32
     - 11
     - 2.31
     - 7.90
     - 4.45
     - −12.8
     - 6.90
     - 0.74
     - 0.957 to 0.985
     - 27.1
     - 0.88 to 1.10
     - 0.939 to 1.056
     - 1.60
   * - tt_low_rc
     - 14.43
     - 13.75
     - 20
     - 1.45
     - 7.90
     - 4.09
     - −12.7
     - 8.12
     - 0.69
     - 0.958 to 0.985
     - 23.9
     - 0.88 to 1.10
     - 0.940 to 1.055
     - 1.37

No figure misses its bound at any crossing. The closest approaches are the
final code of 26 at ss_hot_low_rc (a miss from 30 up), the drain spread of
41.0 mV at ss_hot_low_rc (bound 50 mV) and the settling time of 1.60 µs at
tt_high_rc (bound 2.0 µs). The main gate ends within 0.001 mV of V_B at every
crossing, and it moves by less than 0.001 mV over the last microsecond of each
filter_settle run.

The searches end on codes 8 to 26. Low passives and a high temperature both
raise the code, because R_rep falls and the PTAT target rises, so the two hot
crossings with low passives end highest (24 and 26). The specification's
ss_hot corner pairs the high temperature with high passives, which cancel.
Note that these runs are without mismatch. Over 30 samples at one corner the
code spans 6 to 8 codes (see ``doc/sweep.rst``), so with mismatch a search
at ss_hot_low_rc may end on code 30 or above.
