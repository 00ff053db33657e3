Crossing runs
=============

The four corners of the specification pair the slow process with the low
supply and high passives, and the fast process with the high supply and low
passives. The ranges of the specification also allow the other pairings, so
the shortest bench of each block is run once more at six crossings before the
corners are taken as closed. These runs are too long for CI, so their
configuration, ``sweeps/crossings.toml``, sits outside ``signoff/`` and you
start it from make::

   make crossings

The target builds everything, runs ``signoff run sweeps/crossings.toml`` on
four cores, and keeps the console output in ``build/crossings.log``. The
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

Results
-------

These figures come from ``make crossings``, which runs
``signoff run sweeps/crossings.toml``, on the schematic with estimated wire
loads. The core is simulated from its schematic, not from its drawn layout.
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
