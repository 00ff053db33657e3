Search logic
============

The search logic ``emelna_sar`` (rtl/emelna_sar.sv) trims the bias code of the
amplifier. It runs one successive-approximation search each time EN rises,
deciding one bit of CODE in each period of the 1 MHz CLK, MSB first. The
StrongARM comparator tells it whether the replica's load drop is above or below
the target, and the search ends on the largest code whose drop does not exceed
the target. DONE and HALF then rise, and HALF switches in the half-LSB cell of
the DAC so that the truncation of the search becomes rounding.

Every output is a register. The design holds 15 flip-flops: two for the EN
synchroniser, one edge register, CODE, a one-hot trial register, DONE and HALF.

Ports
-----

========= ========= ==========================================================
Port      Direction Function
========= ========= ==========================================================
CLK       in        1 MHz search clock, also the comparator strobe
EN        in        a rising edge starts one search, asynchronous to CLK
PD        in        high resets the logic asynchronously
CMP       in        comparator decision, 1 when the replica draws more current
                    than its target
CODE[4:0] out       bias code to the DAC switches, 10000 after reset
DONE      out       high when the code is the result of a finished search
HALF      out       half-LSB cell of the DAC, high after a finished search
========= ========= ==========================================================

Normal operation
----------------

CODE changes on the rising edge of CLK, the comparator decides on the falling
edge, and the logic takes CMP on the next rising edge. CMP = 1 clears the bit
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
Without CLK every output holds, whatever EN and CMP do.

Reset and EN changes
--------------------

PD resets CODE to 10000, clears DONE and HALF, and clears both synchroniser
flip-flops and the edge register. Verilator starts every flip-flop at zero, so a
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

==== ===== =========
Pin  Input Output
==== ===== =========
1    CLK   CODE[4]
2    EN    CODE[3]
3    PD    CODE[2]
4    CMP   CODE[1]
5          CODE[0]
6          DONE
7          HALF
==== ===== =========

An instance therefore reads as follows, with the model path taken from
``$ROOT`` in a deck that signoff runs::

   asearch [clk_d en_d pd_d cmp_d] [code4_d code3_d code2_d code1_d code0_d done_d half_d] search_logic
   .model search_logic d_cosim(simulation="$ROOT/build/cosim/emelna_sar_cosim.so" delay=1n)

XSPICE bridges and gates default to 1 ns delays and edges, so every deck sets
them. The smoke deck uses these values:

================ ========================================== ==================
Model            Parameters                                 Reason
================ ========================================== ==================
d_cosim          delay=1n                                   clock to output
adc_bridge       in_low=in_high=VDD/2, delays 10 ps         logic inputs
dac_bridge       t_rise=t_fall=2n                           CODE, DONE, HALF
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
               ``done_delay_us``
logic-synth    cell count                       Yosys ``synth`` of the RTL
============== ================================ =================================

The cocotb bench (tests/logic) counts every failed check. Its tests cover the
reset state with and without a clock, searches for targets 0, 31, 16, 15, 1, 30
and 19 and eight targets drawn with seed 2404, the edge and time of DONE for EN
at four phases of CLK, EN falling after edges 2 to 6 of a search, a second
search after EN is low for exactly 3 periods, EN high when PD falls, and the
hold of every output with CLK stopped low and high, and searches on the PTAT
target of the model at 0, 17.5, 27, 35, 52.5 and 70 C with R_rep at 0.8, 1 and
1.2 times its value.

The analog side is a stand-in built on the Verilog-A model's calibration
equations (model/equations.py), which read their parameters from the defaults
of model/emelna.va, the values of the extracted core at tt. On each falling
edge of CLK it gives CMP = 1 when the replica drop at the present code and HALF
exceeds the target. For a target code the target sits halfway between the
drops of that code and the next, and in the temperature test it is the model's
own PTAT target, so the expected code comes from the model too. At 27 C and the
nominal R_rep the model's search ends on code 14, the code that calib finds on
the extracted core at tt.

The reset test counts the output bits that are unknown at any of its sample
points, with PD asserted while CLK, EN and CMP are still unknown and then
through one search. The next-state logic is written with ``?:`` rather than
``if``, so that a register that misses its reset makes an output unknown in
Icarus.

The smoke deck (tests/cases/cosim_smoke.sp) feeds a piecewise-linear drop of
the code, 60 mV at code 0, 130 mV at 16 and 210 mV at 31, against a fixed
150 mV target. The search must end on code 19, whose drop is 146 mV, because
code 20 gives 151 mV.

Results
-------

============== ================================================ ===========
Target         Figure                                           Result
============== ================================================ ===========
logic-bench    ``failures``, over 1743 checks in 8 tests        0
logic-reset    ``unknown_outputs``                              0
cosim-smoke    ``final_code``                                   19
cosim-smoke    ``done_delay_us``, EN 100 ns after a CLK edge    7.90
logic-synth    cells, generic Yosys library                     54
============== ================================================ ===========

