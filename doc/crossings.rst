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
four cores (``SWEEP_CORES``) with lna_core simulated from its extracted
layout, and keeps the console output in ``build/crossings.log``. ``make crossings CORE_LAYOUT=``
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
calib         ``final_code``              3 to 28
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

A search that ends within two codes of either end (code 2 or below, or 29 or
above) counts as a miss, because a small shift of the corner would leave it no
trim range.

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

These figures come from one run of ``make crossings`` at commit f405967 on the
board of Lg 7.7 nH and Ls 1.9 nH, with IREF sunk through the kit NMOS mirror
of ``benches/iref_sink.spice``. lna_core was simulated from its extracted
layout (capacitance only) and the bias filter and comparator from their
schematics. The run ended SIGNOFF PASS in 6 min 16 s of wall time on four
cores, with 1463 s of CPU time. It was made before the tracking probes and
the gated comparator strobe were added to the whole circuit. Those come in a
later commit, and the search, the core and the board are the same.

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
     - 12.60
     - 10.93
     - 27
     - 0.57
     - 5.30
     - −24.0
     - 9.73
     - 0.73
     - 0.940 to 0.965
     - 39.8
     - 0.88 to 1.12
     - 0.915 to 0.992
     - 1.47
   * - ff_hot_low_supply
     - 12.62
     - 11.36
     - 25
     - 0.57
     - 5.03
     - −25.5
     - 5.85
     - 0.71
     - 0.957 to 0.999
     - 20.7
     - 0.89 to 1.10
     - 0.917 to 0.989
     - 1.40
   * - ff_cold
     - 12.92
     - 12.97
     - 15
     - 0.31
     - 4.12
     - −24.3
     - 6.26
     - 0.70
     - 1.006 to 1.050
     - 22.5
     - 0.87 to 1.12
     - 0.897 to 0.986
     - 1.48
   * - ff_cold_low_supply_high_rc
     - 12.72
     - 13.87
     - 9
     - 1.40
     - 4.58
     - −23.5
     - 5.13
     - 0.76
     - 0.958 to 1.004
     - 19.8
     - 0.87 to 1.12
     - 0.899 to 0.988
     - 1.16
   * - tt_high_rc
     - 12.66
     - 13.58
     - 11
     - 0.90
     - 5.06
     - −25.3
     - 7.13
     - 0.77
     - 0.958 to 0.985
     - 26.3
     - 0.89 to 1.12
     - 0.904 to 0.990
     - 1.83
   * - tt_low_rc
     - 12.76
     - 12.07
     - 20
     - 1.74
     - 4.60
     - −23.5
     - 8.42
     - 0.72
     - 0.958 to 0.986
     - 23.2
     - 0.89 to 1.12
     - 0.904 to 0.989
     - 1.50

Every figure meets its bound, and the search time is 7.902 µs at every
crossing. The closest approaches are the final code of 27 at ss_hot_low_rc,
one code inside the bound of 28, the drain spread of 39.8 mV at
ss_hot_low_rc (bound 50 mV) and the settling time of 1.83 µs at tt_high_rc
(bound 2.0 µs). The main gate ends within 0.0002 mV of V_B at every crossing,
and it moves by less than 0.001 mV over the last microsecond of each
filter_settle run.

The searches end on codes 9 to 27. Low passives and a high temperature both
raise the code, because R_rep falls and the PTAT target rises, so the two hot
crossings with low passives end highest (25 and 27). The specification's
ss_hot corner pairs the high temperature with high passives, which cancel.
Note that these runs are without mismatch, and that the mismatch of one
sample moves the code by up to three codes down and five up (see
``doc/sweep.rst``), so ss_hot_low_rc was run over 30 samples (below).

Against the records of the earlier board (Lg 8 nH, Ls 1.5 nH, with an ideal
IREF source), the calibrated gain is 0.05 to 0.74 dB lower (most at
tt_low_rc) and the reset-code gain 0.40 to 0.67 dB lower, the worst S11 in band improves
from −17.0 to −23.5 dB, and the noise figure at ss_hot_low_rc rises from 5.17
to 5.30 dB. Four of the six crossings end one code higher (ss_hot_low_rc moves
from 26 to 27). The two changes were made together, so these runs do not
separate the part of the board from that of the IREF mirror.

Calibration over 30 samples at ss_hot_low_rc
--------------------------------------------

Because ss_hot_low_rc ends highest, calib runs there over 30 fixed-seed
samples from its own configuration, ``sweeps/crossing_samples.toml``, with the
rows of the sweep (``doc/sweep.rst``) at this one crossing::

   make crossing-samples

The figures below come from one run of that target on the drawing with the
BAND strap, whose DAC has a reference of two units and a half cell with 7 base
units, with lna_core extracted, the boards of Lg 7.7 nH and Ls 1.9 nH (2.4 GHz)
and Lg 58 nH and Ls 0.3 nH (sub-GHz), and IREF sunk through the kit NMOS
mirror. The configuration now also runs the sub-GHz setting (rows
final_code_subghz and function_subghz). The spec check took 1751 s of wall
time on four cores for the 60 runs. The console output is in
``build/crossing_samples.log`` and the figures in
``build/signoff/crossing_samples/spec/values.csv``.

Every sample ends its search between codes 15 and 22, at least nine codes from
either end of the range:

.. list-table::
   :header-rows: 1

   * - Sample
     - Final code, 2.4 GHz
     - Final code, sub-GHz
   * - 1
     - 19
     - 19
   * - 2
     - 20
     - 20
   * - 3
     - 21
     - 22
   * - 4
     - 18
     - 18
   * - 5
     - 19
     - 20
   * - 6
     - 15
     - 16
   * - 7
     - 19
     - 19
   * - 8
     - 17
     - 18
   * - 9
     - 18
     - 19
   * - 10
     - 17
     - 17
   * - 11
     - 15
     - 15
   * - 12
     - 17
     - 18
   * - 13
     - 15
     - 16
   * - 14
     - 16
     - 17
   * - 15
     - 18
     - 18
   * - 16
     - 19
     - 19
   * - 17
     - 19
     - 20
   * - 18
     - 17
     - 17
   * - 19
     - 16
     - 17
   * - 20
     - 17
     - 17
   * - 21
     - 16
     - 16
   * - 22
     - 18
     - 18
   * - 23
     - 17
     - 18
   * - 24
     - 21
     - 21
   * - 25
     - 19
     - 19
   * - 26
     - 16
     - 17
   * - 27
     - 20
     - 20
   * - 28
     - 16
     - 16
   * - 29
     - 18
     - 19
   * - 30
     - 18
     - 19

The calibrated gain spans 12.02 to 12.94 dB at 2.4 GHz (0.93 dB) against 11.41
to 12.41 dB at the reset code, and 20.61 to 22.04 dB at 915 MHz. The worst drop
error is 3.71 mV (sample 23) and the search time 7.902 µs in every run. The run
ended SIGNOFF PASS with every row met.

The earlier record of this crossing, at commit f405967 on the DAC of a
reference of four units and 16 base units, ended its searches on codes 23 to
31, and sample 13 on code 31, the top of the range, which was listed as a miss.
The DAC's range was widened at the top when the core was redrawn for the
sub-GHz setting (see the design failures, doc/failures.rst), and sample 13 now
ends on code 15.

Results on the schematic
------------------------

These figures were not run again. They stay from the earlier board (Lg 8 nH,
Ls 1.5 nH) with an ideal IREF source, so they cannot be compared figure by
figure with the extracted results above. They come from ``make crossings
CORE_LAYOUT=``, which runs ``signoff run sweeps/crossings.toml`` with the core
simulated from its schematic. Lg (8 nH) was chosen for the extracted gate capacitance, so on the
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

No figure missed its bound at any crossing of that run. The closest
approaches were the final code of 26 at ss_hot_low_rc, the drain spread of
41.0 mV at ss_hot_low_rc (bound 50 mV) and the settling time of 1.60 µs at
tt_high_rc (bound 2.0 µs). The searches ended on codes 8 to 26, the same
codes as on the extracted core of that board.
