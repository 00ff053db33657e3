emelna datasheet
================

emelna is a 2.4 GHz low-noise amplifier for the IEEE 802.15.4 receiver of a
low-power radio SoC, built in SKY130, with a second band setting for the
IEEE 802.15.4 sub-GHz bands from 863 to 928 MHz at half the power. It keeps its gain against process,
supply, temperature and mismatch by trimming its own bias. One inductively
degenerated cascode stage amplifies, with an nfet_01v8_lvt input at the edge of
weak inversion and a res_high_po load. A 1:8 replica of the stage carries the
current of a 5-bit DAC, and a successive-approximation search sets the code so
that the replica's load drop matches a PTAT target that you supply. In weak
inversion gm·R_D = I·R_D/(n·U_T), so a load drop proportional to absolute
temperature holds the gain while resistors, thresholds and temperature move.

The search runs once for each rising edge of EN, takes eight clock periods at
1 MHz, and then holds the code. With TRACK high, the block then checks the code
every 16 clock periods and moves it by one step when the temperature has moved
the target, without touching the amplifier's bias. The comparator is strobed
only in the periods of a search or a check.

Block diagram
-------------

.. code-block:: text

    antenna 50 ohm -- Lg -- RFIN -- C_dc --+-- G     VDD -- R_D2 -- DX -- R_D1 --+-- RFOUT -- next stage
                                           |        (MBY, gate BAND, across R_D2)
    (off-core, Q 15)                       |                                  M2 (gate V_C)
                                         R_iso                                |
                                           |                      G -------- M1 (8 units)
                V_B -- R_f --+-------------+                                  |
                            C_f                                              RFS -- Ls -- VSS

    IREF -- bias_dac --+-- I_DAC -- M2B / M_b -- V_B -- M1R -- M2R -- D_rep -- R_rep1 -- R_rep2 -- VDD
      CODE, HALF, BAND +                                               (MBYR across R_rep2)
                       +-- I_C ---- M2C on R_C -------- V_C -- gates of M2, M2R and M2B

    GREF -- track_probe (PROBE_LOW, PROBE_HIGH) -- D_rep

    VTGT --+
    D_rep -+-- strongarm (STROBE) -- CMP -- emelna_sar (CLK, EN, PD, TRACK) -- CODE[4:0], DONE, HALF,
                                                                               STROBE, PROBE_LOW, PROBE_HIGH

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - Source
     - Contents
   * - lna_core
     - drawn in Magic
     - amplifier (M1, M2, R_D1, R_D2 with its bypass MBY, C_dc, R_iso), replica
       (M1R, M2R, M_b, M2B, R_rep1, R_rep2 with its bypass MBYR, V_C stack) and
       the bias DAC with its second reference group for BAND
   * - bias_filter
     - xschem schematic, drawn in Magic
     - R_f, C_f on cap_mim_m3_1, power-down pull-down
   * - strongarm
     - xschem schematic, drawn in Magic
     - StrongARM latch with sampled inputs and a held output
   * - track_probe
     - xschem schematic, drawn in Magic
     - the two probe currents of a check, mirrored from the DAC's reference
   * - emelna_core
     - SPICE
     - the three blocks above with their wiring
   * - emelna_sar
     - SystemVerilog
     - EN and TRACK synchronisers, search, checks, CODE, DONE and HALF
       registers, strobe gate

Every analog block is drawn in Magic, emelna_sar is placed and routed by the
kit's stock flow, and all are joined in one macro, emelna_macro (see Macro).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - one supply for the amplifier, the bias, the comparator and the logic
   * - VSS
     - supply
     - 0 V
     - ground
   * - RFIN
     - in
     - RF
     - input after the off-core Lg, ahead of the on-core C_dc
   * - RFS
     - inout
     - RF
     - source of M1, to the off-core Ls and then VSS
   * - RFOUT
     - out
     - RF, DC near VDD − 0.15 V
     - cascode drain, drives the next stage (150 fF)
   * - IREF
     - in
     - 10 µA
     - reference current, drawn out of the pin by a diode-connected PMOS
   * - VTGT
     - in
     - VDD − 150 mV·T/300.15 K
     - PTAT load-drop target, referred to VDD
   * - CLK
     - in
     - CMOS, 1 MHz
     - search clock and comparator strobe
   * - EN
     - in
     - CMOS
     - a rising edge starts one search
   * - TRACK
     - in
     - CMOS
     - high keeps the code on the target after a search by a check every 16
       CLK periods
   * - PD
     - in
     - CMOS
     - high turns every branch off and resets the logic, and must be high
       until VDD is valid
   * - BAND
     - in
     - CMOS strap
     - low for 2.4 GHz, high for 863 to 928 MHz; change it only while PD is
       high
   * - CODE[4:0]
     - out
     - CMOS
     - bias code, 10000 after reset
   * - DONE
     - out
     - CMOS
     - high when CODE is the result of a finished search

HALF runs from the logic to the DAC inside the block and turns on the half-LSB
cell after a finished search. STROBE, PROBE_LOW and PROBE_HIGH also run inside
the block, from the logic to the comparator and the probes.

Operation
---------

Power-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~

Hold PD high while VDD ramps and until it is valid. PD is the logic's only
reset, and flip-flops that power up in a random state could otherwise run part
of a check or drive the DAC at an arbitrary code. After PD has been high once,
DONE never rises without a search that EN started.

While PD is high every branch is off, C_f is emptied, and the logic holds
CODE = 10000 with DONE and HALF low. The IP then draws leakage only: 0.17 nA
at ss_cold, 1.2 to 1.4 nA at tt, 2.6 to 2.8 nA at ss_hot and 149 to 163 nA at
ff_hot, over every sample of the calib bench in the clean-clone CI run of the
README, which reads it over the last 0.5 µs of a 2 µs power-down (own stretch
row pd_current, at most 1 µA). At ff_hot the comparator alone leaks 74 nA with
its clock high (own stretch row strongarm_idle_high). When PD falls, every bias
starts from IREF, so no block needs a start-up circuit, and the amplifier runs
at the reset code.
In the calib bench the main gate is within 1 mV of V_B 2.2 µs after PD falls,
at every corner and sample (row gate_settled). You should therefore wait at
least 2.5 µs after PD falls before the amplifier is used or a search starts.
The calib bench raises EN 2.6 µs after PD falls.

When PD falls, the DAC starts before V_C, so V_B and the supply current
overshoot for about a microsecond. Without mismatch the supply current peaks at
2.32 mA at tt, 0.97 mA at ss_hot and 2.82 mA at ff_hot, and is back within 10%
of its settled value 1.25 µs after PD falls at tt and 1.08 µs at ff_hot; at
ss_hot the peak is 9% above the settled 0.89 mA, so it stays within 10%. Over
the eight mismatch samples of each corner the peak reaches 2.42 mA at tt,
1.05 mA at ss_hot and 2.86 mA at ff_hot, and the current is back within 10%
after at most 1.27 µs, 0.86 µs and 1.10 µs. At ss_cold it rises to its settled
value without overshoot. These are the calib bench's figures inrush_peak_ma and
inrush_time_us, on the extracted blocks with IREF sunk by the kit NMOS mirror,
from the clean-clone CI run of commit d9e5046. Size the supply's decoupling for
the greatest peak, 2.86 mA.

Band setting
~~~~~~~~~~~~

BAND selects the band. Low, R_D is R_D1 alone and R_rep eight R_D1 units,
because PMOS switches at the VDD end (MBY in the amplifier, MBYR at an eighth of
its width in the replica) bypass R_D2 and R_rep2. High, the switches open, so
R_D is R_D1 + R_D2 and R_rep eight units of each, about 2.3 times the 2.4 GHz
values, near the reactance of the load at 915 MHz as R_D1 is at 2.4 GHz. BAND
also switches a second reference group into the DAC, which halves every
current that the code sets, while the cascode bias I_C is kept by units that
BAND adds. The search then sets about half the current for the same drop, the
code stays near that of the 2.4 GHz setting, and gm·R_D holds as calibrated.
Each band needs its own off-core board (see Integration). Change BAND only
while PD is high, and run a search after PD falls.

Search
~~~~~~

A rising edge of EN starts one search. EN passes through a two-stage
synchroniser, so the search starts on the third rising edge of CLK after EN
rises. The code changes on the rising edge of CLK, the comparator decides on
the falling edge, and the logic takes the decision on the next rising edge. One
bit is decided in each period, MSB first, and the search ends on the largest
code whose replica drop does not exceed the target. On the eighth rising edge
after EN, DONE and HALF rise. HALF adds half a DAC step, which turns the
truncation of the search into rounding.

.. image:: datasheet/search.png

The code then holds until PD rises or EN rises again. Without CLK and with
TRACK low every output holds, so you can stop the clock after DONE. EN may stay
high.

Tracking
~~~~~~~~

With TRACK and DONE high, the logic checks the code every 16 CLK periods. A
check lasts two periods. In the first, PROBE_LOW sources half a DAC step into
the replica's load, so the comparator sees the drop at the code c itself. In
the second, PROBE_HIGH draws one step from it, so the comparator sees the drop
at c + 1.5. The code steps down when the drop exceeds the target at both, and up
when it exceeds it at neither. Any other pair holds the code. Because the
probes act on the replica's load alone, a check never moves V_B, the main gate
or the amplifier's current. A check that steps the code is repeated after one
idle period, so the code follows a large change of temperature at three periods
a step, and the code never goes below 0 or above 31.

The window of a check is 1.5 steps wide around the operating point, so a target
near an edge cannot make the code toggle. One step is about 4.06 µA of DAC
current at tt (model bench parameter i_lsb), 1.6 times the 2.5 µA of the DAC
before the BAND strap, so about 6 to 9 mV of drop, or 0.2 to 0.35 dB of gain at
2.4 GHz, scaled from the earlier record of 3.9 to 5.4 mV and 0.14 to 0.22 dB;
these were not run again. In the sub-GHz setting the step is half as large in
current across about 2.1 times the resistance, so about the same in drop. The first check comes 16 periods
after DONE rises (or after TRACK rises with DONE high). EN falling clears DONE
and ends tracking, and a rising edge of EN starts a new search.

TRACK passes through a two-stage synchroniser, as EN does, so it may change at
any time. A check stops on the third rising edge of CLK after TRACK falls, and
its probes turn off on that edge. A check that ends before that edge still
takes its step, so the code holds where it was or one step away from it, never
elsewhere. CLK must run while TRACK is high and for three periods after it
falls. With CLK stopped, only PD turns off a probe that is on, and a probe acts
on the replica alone.

A held code moves only when both decisions of a check read the same way, so
comparator noise could make it wander. The comparator's input-referred noise,
estimated from .noise with the core extracted (own stretch row
strongarm_noise, at most 0.15 step), is 0.016 to 0.029 step in the CI run of
the README. With the DAC before the BAND strap, whose step was smaller, it was
0.13 to 0.19 mV, or 0.027 to 0.045 step, and the move rates below were worked
out for that larger share, so they bound the present ones. With each
decision taken as its true sign
plus Gaussian noise of that size and every check that steps repeated, the code
moves less than once in 10⁹ checks at tt, ss_cold and ss_hot, even with the
target a quarter step inside the window, where the windows of two codes
overlap. At ff_hot it moves 1.4·10⁻⁸ times a check at that point, which at one
check every 16 µs is about once in 20 minutes of tracking. Each move is a gain
step of 0.14 to 0.22 dB, which the next checks return. The rate would reach one
move per 1000 checks only at 0.081 step of noise. The estimate leaves out the
noise of your VTGT source, which adds to the comparator's. See the comparator notes (doc/strongarm.rst).

The comparator is strobed in the five trial periods of a search and in the two
probe periods of a check, and held in its tracking state otherwise, so between
checks it neither kicks VTGT and D_rep nor draws current. With TRACK low after a
search, nothing is clocked in the analog part although CLK runs. The track
bench (rows track_code, track_drop_error, track_gain, track_hold and
track_gate_step) searches at the target of one end of the temperature range,
steps the target to the other end and tracks, at every corner. See the
tracking notes (doc/tracking.rst) and the logic notes (doc/logic.rst).

Timing
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - Min
     - Max
     - Unit
   * - CLK frequency
     -
     - 1
     - MHz
   * - CLK duty cycle, as run
     - 50
     - 50
     - %
   * - PD low to the rising edge of EN
     - 2.5
     -
     - µs
   * - EN high time for a finished search
     - 9
     -
     - µs
   * - EN low time between searches
     - 3
     -
     - CLK periods
   * - EN rising edge to DONE
     - 7
     - 9
     - µs
   * - TRACK high to the first check, with DONE high
     - 16
     - 18
     - CLK periods
   * - Interval between checks that hold the code
     - 16
     - 16
     - CLK periods
   * - Interval between checks that step the code
     - 3
     - 3
     - CLK periods
   * - TRACK falling to the end of a check and its probes
     - 2
     - 3
     - CLK periods

If EN falls during a search, the logic loads the reset code and leaves DONE
low, so the amplifier stays biased and DONE shows that it is not calibrated.
DONE also clears when EN falls after a finished search, and the code and HALF
hold. A high EN when PD falls starts one search. The logic notes
(doc/logic.rst) give every sequence edge by edge.

Electrical characteristics
--------------------------

The table gives the least, typical and greatest value of each figure over the
corners tt (1.2 V, 27 °C), ss_cold (1.08 V, 0 °C), ss_hot (1.08 V, 70 °C) and
ff_hot (1.32 V, 70 °C), with 8 fixed-seed mismatch samples at each corner where
the row asks for them and the tt and ff_hot samples again at 1.08 V. Typical
is the tt corner without mismatch, or the mean of the tt samples where no such
run exists. The gain is the voltage gain from the available source voltage
(half the EMF of the 50 Ω source) to RFOUT with the 150 fF load, at 2.4 GHz
with BAND low and at 915 MHz with BAND high, each on its own board.
"Extracted" means lna_core, the bias filter, the comparator and the tracking
probes simulated from their extracted layouts (capacitance only), with the
wiring between them from the macro's extraction; "model"
means the Verilog-A model with its parameters from block simulations of the
extracted core at the same corner.

.. include:: datasheet/characteristics.rst

The figures come from one ``signoff run signoff/emelna.toml`` in the clean-clone
CI run of commit 584f46b (the commits after it change documents only), and the
logic's from ``make flow``. Each row, its corners and its samples are listed in
signoff/emelna.limits.toml. The gain, S11, noise and calibrated-gain plots come
from the same run; the search transient plot was not drawn again and comes from
the drawing before the BAND strap.

Gain and match
~~~~~~~~~~~~~~

.. image:: datasheet/gain_s11.png

The plot shows both band settings, each on its own board. At 2.4 GHz S11 stays
below −21.8 dB from 2.35 to 2.45 GHz at every corner, and in the sub-GHz
setting below −12.2 dB from 863 to 928 MHz, with the real load on the output
(rf bench of the same run, extracted blocks). The gain at 915 MHz after the
search is about 8 dB above that at 2.4 GHz, 20.4 to 21.6 dB over every corner
and sample of that run, because the series input loop has a higher Q there and
the load's reactance is larger: the search fixes gm·R_D in both bands, not the
gain at the band's frequency.

.. image:: datasheet/calibrated_gain.png

The search removes most of the corner spread that the reset code leaves. The
remaining spread comes mainly from the threshold mismatch between M1R and M1,
which the search cannot see.

Noise
~~~~~

.. image:: datasheet/noise_figure.png

The noise figure comes from .noise at 2.4 GHz, and in the sub-GHz setting at
868 and 915 MHz, the worse of the two, with T0 = 290 K. At 2.4 GHz it reads
4.63 dB at tt and 5.55 dB at ss_hot, and in the sub-GHz setting 4.10 dB at tt
and 4.66 dB at ss_hot (same rf run). The 2.4 GHz figure at ss_hot keeps 0.45 dB
under the 6 dB limit, short of the 0.5 dB that the design review asked for (see
the design failures, doc/failures.rst). It includes the
estimated input-loop resistance (see below). ngspice has no periodic noise
analysis, and the amplifier is not clocked after the search, so .noise covers
its operation.

Temperature
~~~~~~~~~~~

.. image:: datasheet/gain_temperature.png

This section and its plot come from the record of the drawing before the BAND
strap, in the 2.4 GHz setting, and were not run again. The model, with its
parameters taken again from the extracted core at each temperature, held the calibrated gain within 0.23 dB from 0 to 70 °C at each
process corner when the search ran at each temperature. The searched code
moved by 6 steps at tt and ss and 7 at ff over that range. A code found by a
search at 27 °C and held over the range let the model's gain fall by 1.50 to
1.67 dB, and the reset code by 1.5 to 1.6 dB (``make model-temperature``, see
the model notes, doc/model.rst). The plot comes from the model. The
transistors' gain at the same points, in the same record, stayed within 0.18 dB
of the model at the searched code, but fell only 1.17 to 1.33 dB at the held
code, where the model read up to 0.39 dB low. With TRACK high the checks keep
the code within one step of a search at the die's temperature (see Tracking),
which keeps most of the searched line.

Linearity
~~~~~~~~~

IIP3 comes from a two-tone run on the model at 2.40 and 2.41 GHz (in the
sub-GHz setting at 915 and 916 MHz), referred to
the available power of the 50 Ω source per tone, taken at −50 dBm per tone,
where the third-order products rise 3 dB per dB. The model's only nonlinearity
is the exponential law of M1 and of its cascode, so IIP3 is set by the
weak-inversion law (an intercept of √8·n·U_T at the gate) and by the voltage
gain of the input network ahead of the gate. At 2.4 GHz it is least at
ss_cold, where U_T is smallest. Ls of 1.9 nH was chosen for it: with 1.5 nH the
IIP3 missed the goal, and with 1.7 nH it read −15.09 dBm (see the design
failures, doc/failures.rst). The stretch goal of −15 dBm is set for 2.4 GHz
only, and the sub-GHz setting has no IIP3 row. In the sub-GHz setting the IIP3
is about 9 dB lower, because the input loop's higher Q at 915 MHz raises the
gate's swing, and with it the gain. From the model bench of the CI run of the
README:

========= ================ =================
Corner    IIP3 at 2.4 GHz  IIP3 at 915 MHz
========= ================ =================
tt        −12.60 dBm       −22.18 dBm
ss_cold   −14.62 dBm       −23.40 dBm
ss_hot    −12.82 dBm       −21.52 dBm
ff_hot    −10.17 dBm       −20.52 dBm
========= ================ =================

The model does not compress up to 0 dBm of one tone: its gain rises by 1 dB at
−21.8 dBm at ss_cold and at −17.7 dBm at ff_hot (``make model-linearity``),
because its gate bias is held through a resistor and it has no headroom limit
at RFOUT. The transistors would leave weak inversion and meet the supply
before such levels, and they were not swept at large signal, so this document
gives no P1dB. On the model, the gain stays within 1 dB of its small-signal
value for one tone of up to −21.8 dBm at the antenna, at every corner.

Supply power
~~~~~~~~~~~~

The analog power comes from the calib bench, averaged over one clock period
after the search at 1.2 V, 27 °C and the tt corner. The co-simulated logic draws
nothing from VDD in that bench. The routed logic draws under a microwatt at
1 MHz (flow power report at the slow library and 1.28 V, and 0.35 µA during a
search at 1.08 V in the gate-level SPICE run at ss_cold). Add it to the analog figure for
the block's total, which stays under 1.0 mW in the 2.4 GHz setting and under
0.6 mW in the sub-GHz one. At tt the calib bench reads 0.932 mW in the 2.4 GHz
setting and 0.462 mW in the sub-GHz one (rows power and power_subghz of the CI
run of the README, extracted blocks). One search of the whole extracted macro,
the logic as its extracted transistors, reads 0.933 mW at tt after the search
(macro_calib bench of ``signoff/emelna_macro.toml`` in the same CI run).

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Size
     - Area
   * - emelna_macro, the whole IP
     - 150.5 × 395.0 µm
     - 59 448 µm²
   * - lna_core, drawn
     - 118.5 × 152 µm
     - 18 012 µm²
   * - strongarm, drawn
     - 54.0 × 108.9 µm
     - 5 881 µm²
   * - bias_filter, drawn
     - 73.9 × 36.4 µm
     - 2 690 µm²
   * - track_probe, drawn
     - 28.0 × 19.0 µm
     - 532 µm²
   * - emelna_sar, routed
     - 80 × 80 µm die
     - 6400 µm² (790 µm² of cells)

Macro
-----

The IP is delivered as one macro, emelna_macro, with its GDS
(``build/layout/emelna_macro.gds``, from ``make macro``) and a LEF written by
Magic from the layout (``build/layout/emelna_macro.lef``, CLASS BLOCK, everything
but the pins under an obstruction). It holds the core, the comparator, the bias
filter, the tracking probes and the routed search logic, joined by explicit
wires, and uses metal1 to metal5. The layout notes for the macro
(doc/macro.rst) give its floorplan and the wiring between the blocks.

.. image:: emelna_macro_layout.png

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 44

   * - Pin
     - Edge
     - Layer
     - Position (µm, from the lower-left corner)
   * - RFS, RFIN
     - west
     - metal3
     - y 182.0 to 186.9, y 192.0 to 200.0
   * - RFOUT
     - east
     - metal3
     - y 215.6 to 216.9
   * - VTGT
     - east
     - metal3
     - y 325.15 to 326.15
   * - IREF, PD
     - south
     - metal2
     - x 10.06 to 10.38, x 12.84 to 13.16
   * - CLK, EN, TRACK, DONE
     - south
     - metal2
     - x 40.01, 50.13, 60.25, 70.37 (0.14 wide)
   * - CODE4 to CODE0, BAND
     - south
     - metal2
     - x 103, 105, 107, 109, 111, 113 (0.4 wide)
   * - VSS, VDD
     - south
     - metal5
     - x 133.5 to 136.5, x 138.1 to 141.1

VSS and VDD are metal5 straps, 3 µm wide, that run from the south edge to
y = 392.9 µm, and every block of the macro takes its ground and supply from
them. The LEF gives each supply pin as the south end of its strap, below its
first via. Join both straps to your grid along their length where you can; from
the south edge to the core they have about 2.5 Ω each. RFIN and RFS sit beside
each other on the west edge for the off-core Lg and Ls, and RFOUT leaves on the
east edge toward the next stage. Keep your own wiring out of the macro's area:
it uses metal5 above the logic and the comparator.

Integration
-----------

Supply
   The logic and the analog core share VDD from 1.08 to 1.32 V, below every
   standard-cell library of the kit. The flow times the logic with the
   lowest-voltage library (ss at 1.28 V, −40 °C) and the fastest (ff at 1.95 V,
   −40 °C) with a 5% derate, and a gate-level SPICE run of the routed netlist
   checks one search at ss 1.08 V 0 °C and ff 1.32 V 70 °C. At 1.08 V a clock
   edge reaches CODE after about 24 ns, three times the slow library's figure,
   which leaves a wide margin at 1 MHz. The kit's cell netlists carry no
   junction areas, so that run reads the delays somewhat low.

IREF
   Sink 10 µA out of the pin to VSS. In the calib bench a kit NMOS mirror sinks
   it, and the pin sits at 0.25 V at ss_cold, 0.41 V at tt and 0.59 V at ff_hot while
   the block runs (every sample), so your sink must work with 0.25 V across it. While PD is high the DAC's
   reference is opened from the pin, and the mirror pulls the pin to VSS
   without drawing current from the block. Every current of the block
   scales with IREF, the probes' included, and the search trims out its error
   within the DAC's range.

VTGT
   Supply a voltage VDD − 150 mV·T/300.15 K, with T the die temperature. The
   block samples VTGT on a 2.3 pF capacitor in each period of a search or a
   check, so the pin draws a small charge at those rising CLK edges and is
   quiet between them. Its source resistance must lie
   between 100 Ω and 20 kΩ, the range over which the drop error was run (row
   drop_error_source_range and the comparator's kickback row).

RF input and the off-core inductors
   Each band setting needs its own board:

   ========================= ======================= =======================
   Board                     Lg (antenna to RFIN)    Ls (RFS to VSS)
   ========================= ======================= =======================
   2.4 GHz, BAND low         7.7 nH, Q 15 at 2.4 GHz 1.9 nH, Q 15 at 2.4 GHz
   863 to 928 MHz, BAND high 58 nH, Q 15 at 900 MHz  0.3 nH, Q 15 at 900 MHz
   ========================= ======================= =======================

   A Q of at least 15 is assumed in every bench. Both Lg were chosen on the
   extracted core to centre the input match in their band. At 2.4 GHz Ls sets
   both the real part of the input and the IIP3; a smaller Ls raises the gain
   and lowers the IIP3. In the sub-GHz setting the loss of the large Lg gives
   most of the real part, so Ls is small, and no capacitor is added at the
   gate. Keep the RFS loop short. RFIN carries no DC current and needs no DC
   path.

Input-loop resistance
   The extraction gives capacitance only. The gate and wiring resistance of the
   input loop is estimated from the drawing at 4.6 Ω (2.2 Ω of gate poly,
   1.0 Ω of gate wiring, 0.83 Ω of RFS wiring and 0.55 Ω of source contacts, see
   the layout notes, doc/layout.rst), and every bench that judges gain, noise or
   S11 places it in series at RFIN. Wiring that you add between the pads and
   RFIN or RFS adds to it at about 0.085 dB of noise figure per ohm at ss_hot
   (4.6 against 4.4 Ω, rf bench).

RF output
   After the search RFOUT sits about 150 mV·T/300.15 K below VDD. The figures hold for a load of 150 fF;
   a larger load lowers the gain at 2.4 GHz, because R_D is chosen near the
   load's reactance.

Clock and logic
   CLK may stop after DONE while TRACK is low. With TRACK high, and for three
   periods after TRACK falls, it must run. The search logic can also be placed with the SoC's
   own logic, as long as its outputs reach the DAC within 100 ns of the rising
   CLK edge and CMP is taken on the rising edge after the comparator's falling
   edge (flow/emelna_sar.sdc).

Verification status
-------------------

Every row of the 2.4 GHz setting, of tracking and of the sub-GHz setting, the
stretch IIP3 included, is met on the run above, which ended SIGNOFF PASS.
The configurations of the drawn core, the comparator, the bias filter, the
tracking probes and the macro each end SIGNOFF PASS on their DRC, LVS and row
on the block alone, and the macro's on its LEF and on one search of the whole
extracted macro (12.83 dB at tt). Every project's own stretch row is met, the DAC's range
at code 31 included (1.71 of the nominal at worst, at least 1.65). One figure of
the design review is not met and is listed in signoff/pending: the 2.4 GHz noise
figure at ss_hot is 5.548 dB, 0.45 dB under the 6 dB limit where the review
asked for 0.5 dB (see the design failures, doc/failures.rst). The model reads
0.60 to 0.92 dB high at 915 MHz, within the 1 dB of model_gain_subghz but with
little margin. Every block is simulated from its extraction in the
whole-circuit benches, where the search logic co-simulates from its RTL. The
routed logic runs as the kit's cell SPICE in the logic_gates row and as its
extracted transistors in the macro's search. Antenna and density rules are not
run on any layout.
