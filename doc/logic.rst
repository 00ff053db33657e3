Search logic
============

The search logic ``emelna_sar`` (rtl/emelna_sar.sv) trims the bias code of the
amplifier. It runs one successive-approximation search each time EN rises,
deciding one bit of CODE in each period of the 1 MHz CLK, MSB first. The
StrongARM comparator tells it whether the replica's load drop is above or below
the target, and the search ends on the largest code whose drop does not exceed
the target. DONE and HALF then rise, and HALF switches in the half-LSB cell of
the DAC so that the truncation of the search becomes rounding. With TRACK high,
the logic then keeps the code on the target as the temperature moves, by a
check every 16 periods that steps the code by one at most. The comparator is
strobed only in the periods whose decision the logic takes.

Every output except STROBE is a register, and STROBE is CLK through one OR gate.
The design holds 27 flip-flops:

=============== ===== ========================================================
Register        Bits  Function
=============== ===== ========================================================
enable_meta,    3     EN synchroniser and edge register
enable_sync,
enable_last
searching       1     set by a rising edge of EN, cleared after the LSB
trial           5     one-hot bit under trial
CODE            5     bias code
DONE, HALF      2     outputs
strobe_enable   1     strobe gate
track_meta,     2     TRACK synchroniser
track_sync
period          4     period counter of the checks
PROBE_LOW,      2     probe outputs
PROBE_HIGH
lower           1     result of the lower probe
settle          1     high in the idle period after a step
=============== ===== ========================================================

Ports
-----

========== ========= =========================================================
Port       Direction Function
========== ========= =========================================================
CLK        in        1 MHz clock, which must run while TRACK is high
EN         in        a rising edge starts one search, asynchronous to CLK
PD         in        high resets the logic asynchronously, and must be high
                     until VDD is valid
TRACK      in        high keeps the code on the target after a search,
                     asynchronous to CLK
CMP        in        comparator decision, 1 when the drop that the comparator
                     sees exceeds the target
CODE[4:0]  out       bias code to the DAC switches, 10000 after reset
DONE       out       high when the code is the result of a finished search
HALF       out       half-LSB cell of the DAC, high after a finished search
STROBE     out       comparator clock, CLK in the periods that take a
                     decision and high otherwise
PROBE_LOW  out       lower probe current on, from a flip-flop
PROBE_HIGH out       upper probe current on, from a flip-flop
========== ========= =========================================================

Normal operation
----------------

CODE changes on the rising edge of CLK, the comparator decides on the falling
edge of STROBE, and the logic takes CMP on the next rising edge. CMP = 1 clears the bit
under trial. EN passes through two flip-flops and an edge register, so a search
starts on the third rising edge after EN rises. The table counts rising edges of
CLK from the first one that sees EN high.

==== ======================================= ================ ==== ====
Edge Action                                  CODE             DONE HALF
==== ======================================= ================ ==== ====
1    first synchroniser flip-flop takes EN   held             0    held
2    synchronised EN is high                 held             0    held
3    search starts                           10000            0    0
4    bit 4 decided, bit 3 on trial           b4 1 0 0 0       0    0
5    bit 3 decided, bit 2 on trial           b4 b3 1 0 0      0    0
6    bit 2 decided, bit 1 on trial           b4 b3 b2 1 0     0    0
7    bit 1 decided, bit 0 on trial           b4 b3 b2 b1 1    0    0
8    bit 0 decided, search ends              final            1    1
==== ======================================= ================ ==== ====

DONE therefore rises on the eighth rising edge after EN, which is 7 to 8 µs
after EN with a 1 MHz clock. If EN changes inside the setup window of the first
flip-flop, the synchroniser can resolve it one period later, so you must allow
9 µs. The specification's table of rows asks for a final code within 10 µs.

After the search the code, DONE and HALF hold for as long as EN stays high.
Without CLK every output holds, whatever EN and CMP do. A search is only ever
started by a rising edge of the synchronised EN, which sets the register
``searching``, and DONE and HALF can rise only at the end of such a search.

Comparator strobe
-----------------

STROBE is the comparator's clock, ``CLK | ~strobe_enable``. The comparator
tracks its inputs while STROBE is high and decides on its falling edge, so
STROBE idles high and the comparator neither kicks VTGT nor loads the supply
between decisions. ``strobe_enable`` is a flip-flop that is set on the rising
edge that opens a period whose decision the logic will take: the five trial
periods of a search and the two probe periods of a check. Because it changes
only just after a rising edge, while CLK is high, STROBE has no edge except at
the edges of CLK. The flow checks this order at the gate at both library
corners (see the flow's constraints). ``strobe_enable`` takes its next value
from the same terms as PROBE_LOW and PROBE_HIGH, so it is cleared on the edge
at which a check ends or is stopped. PD clears ``strobe_enable`` at once, so
STROBE follows CLK high. A search therefore gives exactly 5 falling edges of
STROBE and a check exactly 2.

Tracking
--------

After a search the target still moves with temperature by 0.5 mV/K. With TRACK
high, the logic checks the held code every 16 periods. A check never changes
the main bias. It only turns on a probe current in the replica, which shifts
the drop that the comparator sees:

=========== ================ ===================================================
Probe       Drop compared    Meaning of CMP = 1
=========== ================ ===================================================
PROBE_LOW   drop(c)          the drop at the code itself exceeds the target
PROBE_HIGH  drop(c + 1.5)    the drop one and a half steps up exceeds the target
=========== ================ ===================================================

Here c is CODE, and drop(c + 0.5) is the operating point with HALF on. The code
steps down when both results are 1 and up when both are 0. A mixed pair leaves
the code where it is, so a contradictory pair caused by comparator noise never
moves it. The window is 1.5 steps wide, from half a step below the operating
point to one step above it, so after a step the target lies at least half a
step inside the new window and noise near an edge cannot make the code toggle.
The code never steps below 0 or above 31.

TRACK passes through two flip-flops, ``track_meta`` and ``track_sync``, so
both its rise and its fall take effect on the second rising edge after the pin
changes. Tracking is active while the synchronised TRACK and DONE are high and
no search runs. The 4-bit period counter counts rising edges while tracking is
active and is cleared otherwise, and a check starts on every edge at which it
wraps. The first check therefore starts 16 periods after tracking becomes
active, normally on the 16th rising edge after the one that sets DONE.

The table counts rising edges from the one that starts a check.

==== ============================================ ========== ========== =====
Edge Action                                       PROBE_LOW  PROBE_HIGH CODE
==== ============================================ ========== ========== =====
0    check starts, strobe enabled                 1          0          c
1    CMP taken as the lower result                0          1          c
2    CMP taken as the upper result, step or hold  0          0          c ± 1
3    after a step, the repeated check starts      1          0
==== ============================================ ========== ========== =====

A check that steps the code is repeated after one idle period, which lets the
replica settle on the new code, so the code follows a large change at 3 periods
a step. A check that holds the code, or that asks for a step past 0 or 31,
waits for the next wrap of the counter, which keeps counting through checks.
DONE and HALF stay high through every check. CLK must run while TRACK is high.
A clock that stops in a check leaves a probe current on in the replica only,
never in the amplifier, and only PD then turns it off.

======================== ===================================================
Event during a check     Response
======================== ===================================================
PD rises                 everything resets at once, probes off
TRACK falls              at the synchronised fall: check stopped, probes
                         off, CODE moved by one step at most, DONE held
EN falls                 at the synchronised fall: DONE clears, check
                         abandoned, probes off, CODE held
EN rises                 check abandoned, probes off, the search starts
CLK stops                every output holds
======================== ===================================================

Through the synchroniser a rising edge of EN always follows its fall, so in
practice a short low pulse of EN ends the check at the synchronised fall and
starts a search one edge later.

Lowering TRACK
--------------

PD is the only asynchronous clear. TRACK reaches nothing but the D input of
``track_meta``, so a fall of TRACK inside the setup window of a clock edge can
only move the stop of the check by one period, and it never reaches the D
inputs of CODE. The check stops on the third rising edge after TRACK falls,
where ``track_sync`` is low, and PROBE_LOW, PROBE_HIGH and ``strobe_enable``
are cleared on that edge. Up to that edge the check runs as usual and may take
its step. The table gives the result for a fall of TRACK at each point of a
check that would step the code, with the edges counted from the one that
starts the check.

============================ ====================================== ==========
TRACK falls                  Check                                  CODE
============================ ====================================== ==========
before edge −2               does not start                         held
between edges −2 and −1      lower probe only, stopped at edge 1    held
between edges −1 and 0       both probes, stopped at edge 2         held
between edges 0 and 2        ends at edge 2 and steps               c ± 1
between edges 2 and 3        repeated check stopped at edge 5       c ± 1
============================ ====================================== ==========

The repeated check starts on edge 3, so a later fall is found in the table
from that edge on.

After TRACK falls, STROBE falls at most twice, only in probe periods, and
never after the edge that stops the check. The probes therefore stay on for
at most 3 µs after TRACK falls.

The probe outputs are not gated by TRACK. A probe that the pin turned off
while the check still runs would make the comparator decide on the operating
point, and the logic, which sees the fall two edges later, would take that
decision and could step the code the wrong way. The probe currents act on the
replica only, so a few periods more of them change nothing in the amplifier.

Reset and EN changes
--------------------

PD resets every register: CODE to 10000, and every other flip-flop to 0.
You must hold PD high until VDD is valid. Without PD, flip-flops that power up
in a random state could run part of a check or show an old DONE. After PD has
been high once, DONE never rises without a search started by EN. Verilator starts every flip-flop at zero, so a
co-simulated run reads CODE = 00000 until you assert PD. You can release PD at
any time relative to CLK, because on the first edge after reset every register
except the first synchroniser flip-flop loads its reset value again.

The table gives the response to each change of EN. It acts on the synchronised
EN, so each entry takes effect two or three edges after the pin changes.

================================== ============== ==== ====
Event                              CODE           DONE HALF
================================== ============== ==== ====
EN rises                           10000, search  0    0
EN falls during a search           10000          0    0
EN falls after a search            held           0    held
EN is high when PD falls           10000, search  0    0
PD rises                           10000          0    0
================================== ============== ==== ====

An aborted search leaves the amplifier biased at the reset code, and DONE low
shows that it is not calibrated. DONE clears when EN falls after a finished
search, so a later search never shows the old result as its own. HALF is a
separate register that holds through the fall of EN and clears only with PD or
with the start of the next search.

You must hold EN low for at least 3 CLK periods before you raise it again. DONE
clears on the third rising edge after EN falls, and a shorter low pulse that
meets the first flip-flop near a clock edge can be lost.

Co-simulation
-------------

The whole-circuit benches run the logic in ngspice through the XSPICE
``d_cosim`` model, compiled by Verilator with ``ngspice vlnggen``. You build the
library with ``make cosim``, which writes build/cosim/emelna_sar_cosim.so from
the RTL. The wrapper ``emelna_sar_cosim`` (rtl/emelna_sar_cosim.sv) has one
input vector and one output vector, because vlnggen reorders separate ports.
``d_cosim`` maps the most significant bit of each vector to the first pin in
its list.

==== ===== ==========
Pin  Input Output
==== ===== ==========
1    CLK   CODE[4]
2    EN    CODE[3]
3    PD    CODE[2]
4    TRACK CODE[1]
5    CMP   CODE[0]
6          DONE
7          HALF
8          STROBE
9          PROBE_LOW
10         PROBE_HIGH
==== ===== ==========

An instance therefore reads as follows, with the model path taken from
``$ROOT`` in a deck that signoff runs::

   asearch [clk_d en_d pd_d track_d cmp_d] [code4_d code3_d code2_d code1_d code0_d done_d half_d
   + strobe_d probe_low_d probe_high_d] search_logic
   .model search_logic d_cosim(simulation="$ROOT/build/cosim/emelna_sar_cosim.so" delay=1n)

XSPICE bridges and gates default to 1 ns delays and edges, so every deck sets
them. The smoke deck uses these values:

================ ========================================== ==================
Model            Parameters                                 Reason
================ ========================================== ==================
d_cosim          delay=1n                                   clock to output
adc_bridge       in_low=in_high=VDD/2, delays 10 ps         logic inputs
dac_bridge       t_rise=t_fall=2n                           logic outputs   
================ ========================================== ==================

Verilator is a two-state simulator and ``d_cosim`` drops unknown inputs, so an
input that is unknown keeps its last value in the logic.

Verification
------------

Each check is a make target, run from the project root. The two bench targets
build their simulations from scratch, print their figure as ``name = number``,
and exit non-zero when they cannot run.

============== ================================ =================================
Target         Prints                           Checks
============== ================================ =================================
logic-bench    ``failures``                     cocotb bench on Icarus against a
                                                cycle model of the logic
logic-reset    ``unknown_outputs``              Icarus reset test from an
                                                all-X start
cosim-smoke    ``final_code``, ``final_done``,  one search through ``d_cosim``
               ``done_delay_us``,
               ``strobe_falls``
logic-synth    cell count                       Yosys ``synth`` of the RTL
============== ================================ =================================

The cocotb bench (tests/logic) counts every failed check. Its tests cover the
reset state with and without a clock, searches for targets 0, 31, 16, 15, 1, 30
and 19 and eight targets drawn with seed 2404, the edge and time of DONE for EN
at four phases of CLK, EN falling after edges 2 to 6 of a search, a second
search after EN is low for exactly 3 periods, EN high when PD falls, and the
hold of every output with CLK stopped low and high, and searches on the PTAT
target of the model at 0, 17.5, 27, 35, 52.5 and 70 C with R_rep at 0.8, 1 and
1.2 times its value. Every test compares each rising edge with the cycle model
``SearchModel``, and STROBE with it in each low half of CLK.

The tests of tracking and of the strobe are these:

======================= =======================================================
Test                    Checks
======================= =======================================================
track_temperature_ramp  search at 0 C, then the model's PTAT target from 0 to
                        70 C and back in steps of 2.5 C, one slot of 16
                        periods a step, with the code within one step of the
                        search's code at each temperature
track_code_limits       walks down to code 0 and up to code 31 at 3 periods a
                        step, and holds both ends with one check a slot
check_interrupted       PD, TRACK falling, EN falling and CLK stopping in each
                        probe of a check that would step the code, then TRACK
                        lowered with CLK stopped, which holds every output
                        until PD
track_fall_at_step      TRACK falling 1 ns and 1 ps before, at, and 1 ps and
                        1 ns after the edge that ends a check from 15 to 16
                        and from 16 to 15, with the code after it and the
                        count of STROBE falls
track_fall_in_check     TRACK falling at 12 points from 2.5 periods before a
                        check to 2.7 periods after its start, in a check that
                        steps from 20 and in one that holds 20
enable_rise_in_check    a one-period low pulse of EN whose fall and rise land
                        in each probe, followed by a whole search
track_before_done       TRACK high before the search starts nothing, and the
                        first check comes 16 periods after DONE
noisy_comparator        target on each edge of the window at codes 4, 14 and
                        25, with a latch that decides at random within 0.3 mV
                        of its threshold (seed 2404), counting the steps
power_on_states         12 random states of every register, then a PD pulse,
                        32 periods without EN, and a search
strobe_gating           5 falling strobes a search, 2 a check, none while idle,
                        and no strobe edge away from a CLK edge
======================= =======================================================

In the two tests of a falling TRACK the code must stay where it was when TRACK
falls before the first edge of the check, and move by exactly one step when it
falls after that edge. STROBE must fall as often after TRACK as the model says,
at most twice, and never after the third rising edge that follows the fall,
where the probes must be off.

The analog side is a stand-in built on the Verilog-A model's calibration
equations (model/equations.py), which read their parameters from the defaults
of model/emelna.va, the values of the extracted core at tt. On each falling
edge of STROBE it gives CMP = 1 when the drop at the present code, HALF and
probe exceeds the target. PROBE_LOW gives drop(c), and PROBE_HIGH gives the
drop with HALF on plus one step. For a target code the target sits halfway between the
drops of that code and the next, and in the temperature test it is the model's
own PTAT target, so the expected code comes from the model too. At 27 C and the
nominal R_rep the model's search ends on code 14, the code that calib finds on
the extracted core at tt.

The reset test counts the output bits that are unknown at any of its sample
points, after each edge of CLK, with PD asserted while CLK, EN, TRACK and CMP
are still unknown, then through one search and 40 periods of tracking that step
the code. A run in which no check starts counts 10 unknown bits. The next-state logic is written with ``?:`` rather than
``if``, so that a register that misses its reset makes an output unknown in
Icarus.

The smoke deck (tests/cases/cosim_smoke.sp) feeds a piecewise-linear drop of
the code, 60 mV at code 0, 130 mV at 16 and 210 mV at 31, against a fixed
150 mV target, with TRACK low and the latch clocked by STROBE. The search must
end on code 19, whose drop is 146 mV, because code 20 gives 151 mV, and STROBE
must fall exactly 5 times.

Results
-------

============== ================================================ ===========
Target         Figure                                           Result
============== ================================================ ===========
logic-bench    ``failures``, over 15537 checks in 18 tests      0
logic-reset    ``unknown_outputs``, 119 samples                 0
cosim-smoke    ``final_code``                                   19
cosim-smoke    ``done_delay_us``, EN 100 ns after a CLK edge    7.90
cosim-smoke    ``strobe_falls``                                 5
============== ================================================ ===========

These come from ``signoff sim signoff/emelna.toml logic_bench`` and
``logic_reset`` and from ``make cosim-smoke`` on the RTL of this revision. In
noisy_comparator the code stepped 6 times in the 6 cases, once in each, and
never stepped back. In track_temperature_ramp the code ran from 12 to 18 and
back in 12 steps, where a search at 70 C ends on 19.

