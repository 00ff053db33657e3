Search logic flow
=================

The search logic ``emelna_sar`` (rtl/emelna_sar.sv) is synthesised, placed and
routed by the kit's stock OpenROAD-flow-scripts for the sky130hd platform. The
flow times the routed design at two library corners, and a gate-level SPICE run
of the routed netlist checks one whole search and one check at the real supply, which no
library of the kit reaches.

Running the flow
----------------

You run the whole flow from the root of the project::

   make flow

The target runs flow/run_flow.py, which empties the flow's folders under
build/flow, runs the stock flow from the RTL to a routed design with its GDS,
and times the final database in OpenROAD. In that database it also counts the
flip-flops that TRACK and EN reach and times the strobe gate. It then writes
build/flow/flow_report.txt, which the logic_flow bench reads. A second step,
flow/spice_netlist.py, writes the routed netlist as the kit's cell SPICE to
build/flow/emelna_sar.spice, and again with no wiring capacitors to
build/flow/emelna_sar_cells.spice, the schematic of the logic in the macro's
LVS. Every output of the flow stays in build/flow, and its log is
build/flow/flow.log. The target fails when the stock flow fails, and it reruns
only when the RTL, flow/config.mk, flow/io.tcl, the SDC or the script has
changed.

flow/io.tcl places every pin for the macro (doc/macro.rst): CODE4 to CODE0 and
HALF on the top edge, each 20 um left of its DAC input on the core, PD on the
left edge, CLK, EN, TRACK and DONE on the bottom edge, which is the macro's
own, and STROBE, CMP, PROBE_LOW and PROBE_HIGH on the right edge toward the
channel that carries them to the comparator and the probes.

The flow uses 2 cores unless you set ``NUM_CORES`` (``make flow NUM_CORES=4``).
The stock flow is called as::

   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=2

The flow's own ``make lvs`` fails as installed, so it is not run.

Configuration
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog
   * - ``CORNERS``
     - slow fast
     - the flow times and repairs both corners, not one
   * - ``SLOW_LIB_FILES``
     - sky130_fd_sc_hd__ss_n40C_1v28.lib
     - the kit's lowest-voltage library
   * - ``FAST_LIB_FILES``
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - the kit's fastest library
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - margin for the hold repair at the fast corner
   * - ``DIE_AREA``, ``CORE_AREA``
     - 80 × 80 µm, core 60 × 60 µm
     - room for the met4 and met5 straps of the stock power grid
   * - ``PLACE_DENSITY``
     - 0.3
     - the core is sized by the grid, not by the cells
   * - ``OR_SEED``
     - 1
     - repeatable detailed routing
   * - ``NUM_CORES``
     - 2 unless set
     - the machine is shared

Synthesis maps the RTL on the typical library of the platform, as the stock
flow does. Every later step times both corners.

Constraints
-----------

The SDC is flow/emelna_sar.sdc. Every delay is in ns, and every capacitance in
pF.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Object
     - Constraint
     - Reason
   * - CLK
     - clock ``clk``, period 1000
     - 1 MHz search clock and comparator strobe
   * - CMP
     - input delay 400 (max) and 0 (min) after the falling edge
     - the comparator decides on the falling edge within 400 ns (row
       strongarm_decision) and holds until the next one
   * - EN, PD, TRACK
     - ``set_false_path -from``
     - all three are asynchronous to CLK
   * - every input
     - driven by sky130_fd_sc_hd__inv_2
     - the comparator's latch and the pins
   * - CODE[4:0], DONE, HALF, PROBE_LOW, PROBE_HIGH
     - output delay 400 (max) and 0 (min) before the falling edge
     - the outputs must reach the DAC and probe switches 100 ns after the
       rising edge, leaving 400 ns for the DAC and the replica to settle
       before the comparator decides
   * - STROBE
     - no output delay
     - clk reaches it through the gating OR, as it reaches the flip-flops
   * - the gate that drives STROBE
     - data checks from its CLK pin to its enable pin, setup 0 to the falling
       edge and hold 0 after the rising edge
     - the strobe enable must change only while CLK is high at the gate
   * - every output
     - load of 0.01
     - one DAC switch inverter with its wire
   * - every path
     - ``set_timing_derate -early 0.95 -late 1.05``
     - 5% on each delay

EN and TRACK each meet the first flip-flop of a two-stage synchroniser, and PD
is the only asynchronous clear, so no path from these pins is timed. PD can be
released at any time, because on the first edge after reset every register but
the two first synchroniser stages loads its reset value again. The flow counts
the flip-flops that TRACK and EN reach, which must be one each.

A generated clock on the STROBE port is not declared, because with one
OpenSTA's switching power came out NaN. OpenSTA infers a clock-gating check
only on a gate that clocks a register, and STROBE leaves the block, so the
strobe gate gets no inferred check. The SDC therefore finds the gate that
drives STROBE in the synthesised netlist and puts two data checks on it. Data
checks are zero-cycle, so two multicycle paths on the enable pin move the setup
check to the falling edge after the launching edge and the hold check to the
launching edge itself. ``write_sdc`` carries the checks to every later stage by
pin name. OpenSTA warns (STA-1551) that the enable pin is not a valid endpoint
for the multicycle paths, but it applies them, as the reported slacks show.

Corners and the supply
----------------------

The logic shares the analog supply VDD of 1.08 to 1.32 V, which lies below every
sky130_fd_sc_hd library of the kit. The slow library is characterised at
1.28 V and −40 °C, and the fast one at 1.95 V and −40 °C. Each is faster than
the logic at the supply of its own end of the range, so the flow's setup slack
is optimistic for the real supply. Hold depends on the skew between the clock
leaves and on the delay of the shortest paths, which the libraries do not give
at 1.08 or 1.32 V either.

The gate-level SPICE run closes this gap at the project's own corners ss_cold
(ss, 1.08 V, 0 °C) and ff_hot (ff, 1.32 V, 70 °C), which bound the logic's
delay and its leakage. At ss_cold it measured 27.0 ns from the rising CLK edge
to CODE[3], about a quarter of the 100 ns output budget, and at ff_hot 2.13 ns.

Results of the flow
-------------------

The figures below come from flow/run_flow.py on 2 cores with ``OR_SEED`` 1,
run on the RTL in which PD is the only asynchronous clear. They are timed on the routed layout
with the flow's own RCX extraction
(build/flow/results/sky130hd/emelna_sar/base/6_final.spef).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - 78.71 ns
     - 98.63 ns
   * - Worst hold slack
     - 2.00 ns
     - 0.207 ns
   * - Strobe gate, setup slack to the falling edge
     - 496.9 ns
     - 499.6 ns
   * - Strobe gate, hold slack after the rising edge
     - 2.55 ns
     - 0.275 ns
   * - Power at 1 MHz
     - 1.29 µW
     - 3.73 µW

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Violations after detailed routing
     - 0
   * - Cells, without fill and tap cells
     - 140, of which 27 flip-flops
   * - Cell area, without fill and tap cells
     - 1567 µm²
   * - Flip-flops reached from TRACK
     - 1 (track_meta)
   * - Flip-flops reached from EN
     - 1 (enable_meta)
   * - Die area
     - 6400 µm²

The worst setup path runs from CMP, 400 ns after the falling edge, to the
CODE[3] flip-flop at the slow corner. The worst hold paths are the two
synchronisers (track_sync and enable_sync) at the fast corner. The flow buffers
4 inputs and the 10 outputs with clkdlybuf4s50 cells, and hold repair adds no
cell. The strobe gate is a nand2b (``A_N | ~B``) with CLK on A_N. Its hold
slack at the fast corner is the margin by which the rising edge, through two
clock buffers, reaches the gate ahead of the strobe enable, whose flip-flop is
clocked through three. The power is OpenSTA's ``report_power`` with an
activity of 0.1 transitions per clock period on the inputs, which the registers
propagate. The flow took 113 s of wall time.

A count in the fan-out cone of a pin walks the routed netlist from the pin
through every cell that is not a flip-flop and stops at each flip-flop. On the
RTL in which TRACK cleared the check asynchronously, TRACK reached 10
flip-flops.

The logic_flow bench reads the report and prints the worst of both corners::

   signoff sim signoff/emelna.toml logic_flow --out build/flow-work/logic_flow

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - ``route_violations``
     - 0
     - logic_route, at most 0
   * - ``setup_slack_ns``
     - 78.71
     - logic_setup, at least 0
   * - ``hold_slack_ns``
     - 0.207
     - logic_hold, at least 0
   * - ``track_flops``
     - 1
     - logic_track_flops, exactly 1
   * - ``enable_flops``
     - 1
     - logic_enable_flops, exactly 1
   * - ``strobe_gate_setup_ns``
     - 496.9
     - logic_strobe_gate_setup, at least 0
   * - ``strobe_gate_hold_ns``
     - 0.275
     - logic_strobe_gate_hold, at least 0
   * - ``logic_power_uw``
     - 1.29
     - none, the slow corner's power

The bench exits non-zero when the report or the routed database is missing, or
when a figure is missing or cannot be read.


Gate-level SPICE run
--------------------

flow/spice_netlist.py turns the routed Verilog (6_final.v) into a subcircuit
``emelna_sar`` with the ports VDD, VSS, CLK, EN, PD, TRACK, CMP, CODE4 to CODE0,
DONE, HALF, STROBE, PROBE_LOW and PROBE_HIGH. Every VPWR and VPB pin is tied to VDD, and every VGND and VNB pin to
VSS. The total capacitance of each routed net in 6_final.spef is added as one
capacitor to VSS. The routed Verilog holds no fill or tap cells, and they are
left out. Tap cells only tie the wells, which every cell's own well pins already
tie, and fill cells hold no devices. The flow places no decap cells. The kit's
cells that are used are copied from its cell SPICE, so that plain ngspice can
run the file, and signoff puts in its own copy of the same cells.

The deck benches/logic_gates.sp drives the logic through one search and one check with CLK
(2 ns edges through 200 Ω), PD, EN, TRACK and CMP through 1 kΩ, and 10 fF on every
output.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event
   * - 0 to 0.3 µs
     - PD high
   * - 2.1 µs
     - EN rises
   * - 4 and 5 µs
     - CMP high at the edges before the search, which must ignore it
   * - 5 µs
     - the search starts at code 10000
   * - 6 to 10 µs
     - CMP is 0, 1, 1, 0, 1 at the edges, changing 300 ns before each
   * - 3.1 µs
     - TRACK rises, before the search
   * - 10 µs
     - DONE and HALF rise on code 10010, and tracking starts
   * - 26 µs
     - the first check starts with PROBE_LOW
   * - 27 and 28 µs
     - CMP is 1 at both probes, and the code steps down to 10001
   * - 29 to 31 µs
     - the repeated check takes 1 and 0 and holds the code
   * - 32.1 µs
     - EN falls
   * - 35 µs
     - DONE clears, the code and HALF hold

The script benches/logic_gates.py runs after the deck. It follows the cycle
model ``SearchModel`` of tests/logic/test_emelna_sar.py through every rising
edge of CLK, with EN, PD, TRACK and CMP read 50 ns before the edge. It compares
every output with the model 100 ns after each edge, the output budget of the
SDC, and again 50 ns before the next edge, where CLK is low and STROBE must be
low exactly in the periods that take a decision. Each output must lie within
10% of a rail. A run whose model never finishes a search, or never steps the
code in a check, counts as a failure, so a stimulus that goes wrong cannot
pass.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``failures``
     - checks that differ from the model, judged by row logic_gates
   * - ``checks``
     - compared samples, two for each of the 36 edges
   * - ``clock_to_code_ns``
     - rising CLK at 6 µs to CODE[3] at half the supply
   * - ``supply_idle_ua``
     - mean supply current from 1 to 2 µs, with only CLK running
   * - ``supply_search_ua``
     - mean supply current from 6 to 10 µs, during the search

You run it at each corner of the row::

   signoff sim signoff/emelna.toml logic_gates --corner ss_cold
   signoff sim signoff/emelna.toml logic_gates --corner ff_hot

The results below come from these runs on the routed netlist above, with the
kit's cells from their SPICE and each net's wiring lumped.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss_cold
     - ff_hot
   * - ``failures``
     - 0
     - 0
   * - ``checks``
     - 72
     - 72
   * - ``clock_to_code_ns``
     - 27.0
     - 2.13
   * - ``supply_idle_ua``
     - 0.465
     - 0.660
   * - ``supply_search_ua``
     - 0.630
     - 0.900

Each run took about 390 s of ngspice time.

The kit's cell SPICE gives no drain and source areas, so the junction
capacitance of the cells is missing and the delays and currents above read low.
The deck sets trtol to 1. With the default, one ff_hot run let a flip-flop's
slave latch take the master's new value on a falling clock edge, and the search
never started. A smaller reltol or a maximum step of 1 ns removed it as well, so
it is taken for an error of the time step rather than a race in the cells.
