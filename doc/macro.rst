Drawn blocks and the macro
==========================

The comparator, the bias filter and the tracking probes are drawn in Magic
beside the core, each by a short script that places the kit's devices with the
kit's own device procedures: ``layout/strongarm.tcl``, ``layout/bias_filter.tcl``
and ``layout/track_probe.tcl``. Every layout script, the core's included,
takes its painting, via, label and placing procedures from ``layout/draw.tcl``.
``layout/emelna_macro.tcl`` then places the
core, these three blocks and the routed search logic from the flow
(``build/flow/results/sky130hd/emelna_sar/base/6_final.gds``) in one cell, joins
them by explicit wires and writes the macro's GDS and its LEF. ``make layout``
draws the four blocks, ``make macro`` the macro, and ``make layout-picture``
redraws the pictures of the core and of the macro.

.. image:: emelna_macro_layout.png

Each drawn block has a configuration of its own, which checks DRC in KLayout
and in Magic's full rules, LVS by netgen against the block's schematic, and one
row on the block alone, simulated on its extraction (capacitance only). Every
bench of ``signoff/emelna.toml`` simulates the four blocks from their
extractions. ``signoff/emelna_macro.toml`` checks the macro as one block: DRC,
LVS of the whole layout against ``spice/emelna_macro.spice`` with the routed
logic's cell netlist, the LEF, and one search of the whole extracted macro.

Comparator
----------

The strongarm cell is 54.0 x 108.9 um. The input pair sits at the bottom in
its tap ring, the latch, reset and clock devices above it, and the four
C_k units at the top, and the cell is mirrored about its vertical centre line.

- M1 and M2 are each four pieces of 7.5/1 um with four fingers, in two rows
  ABBA over BAAB, with a two-finger dummy tied to VSS at each row end. The
  lower row is the upper one mirrored about the array's centre line with the
  two sides exchanged, so every pair track spans the whole array.
- The latch (M3 to M6), the reset devices, the switches and the set and reset
  inverters are mirrored about the axis. M11's TAIL strip lies on the axis,
  and M12 is two mirrored halves of 0.5 um.
- GP's two C_k units form the left column and GN's the right one. Their
  bottom plates join the VDD strap.
- EVAL comes down on the axis. HOLD, XP, XN and HOLD run in that order through
  the channel between the rows, and HOLD drops on both sides. CLK and CMP
  cross the riser column on metal1 under a grounded metal2 shield.

INP and CLK are on the left edge, INN and CMP on the right edge, at equal
heights, all on metal3. VSS is a metal3 strap along the bottom edge and VDD
one along the top edge.

GP and GN each carry 157.6 fF of extracted wiring (``signoff extract
signoff/strongarm.toml strongarm``). The largest difference
between their couplings is 0.004 fF (CLK to GP against CMP to GN), about 15 uV
at the clock edge. Each input device's gate has about 20 ohm of poly, contact
and C_k wiring, which the extraction does not show. With about 1 pF of gate
this is a time constant of 20 ps, equal on both sides, and it is not carried
into the benches.

The row on the block alone, strongarm_decision (falling CLK edge to settled
CMP at 0.1 mV of overdrive, at most 400 ns, ``benches/strongarm_decision.sp``):

======== ============ ==========
Corner   Extracted    Schematic
======== ============ ==========
tt       87.8 ns      72.3 ns
ss_cold  195.8 ns     150.5 ns
ss_hot   151.0 ns     125.9 ns
ff_hot   51.1 ns      43.6 ns
======== ============ ==========

The extracted figures come from ``signoff run signoff/strongarm.toml`` (the
CI run of commit 584f46b gives the same within 0.1 ns), and the schematic
figures from the same deck on the schematic. The drawing is 18 to
30% slower, which comes from the wiring on DP and DN (44 fF each) and on XP and
XN (15 fF each).

In ``signoff/emelna.toml`` the comparator's offset row (strongarm_offset, 8
samples at tt) now runs on the extraction and reads 0.075 to 1.325 mV. Its
samples 7 and 8 gave exactly the offsets of samples 1 and 2 (−0.925 and
0.625 mV) although their seeds differ, where the schematic gives eight
different offsets, so on the extraction that row holds six distinct draws. The
cause was not traced.

Bias filter
-----------

The bias_filter cell is 73.9 x 36.4 um. R_f is one straight res_high_po of
0.35 x 27 um along the left edge, between two dummies of the same size at the
kit's pitch of 0.83 um, whose ends are tied to VSS. C_f is two 30 x 30 um MIM
units side by side in the same orientation, with their top plates on the FILT
bus along the top edge through identical metal4 tabs, and their bottom plates
on the VSS strap along the bottom edge. The PD pull-down sits beside R_f, with
its drain about 3 um from R_f's FILT end. VB and PD are on the left edge, FILT
on the top edge, all on metal3. R_f's poly is at least 5.3 um from the MIMs.

FILT carries 176 fF of extracted wiring, mostly Magic's fringe around the two
MIM units. The metal of the FILT bus adds about 3 ohm to the 28 kohm of R_f,
which does not matter.

The row on the block alone, bias_filter_settle (time from PD falling until FILT
stays within 1 mV of its final value, at most 2.0 us,
``benches/bias_filter_settle.sp``) drives VB with a step from 0 to 0.6 V
through 500 ohm as PD falls, and loads FILT with the kit's R_iso and C_dc as in
the amplifier. It reads 1.47 us at tt, 1.79 us at ss_cold, 1.86 us at ss_hot
and 1.18 us at ff_hot on the extraction (``signoff run
signoff/bias_filter.toml``), against 1.82 us at ss_hot on the schematic. The
main gate's own capacitance is not in this deck. A scratch run at ss_hot with
330 fF more on the gate read 1.94 us, so the margin under 2 us is small, and the
whole-circuit row gate_settled (the main gate within 1 mV of V_B before each
tone) is the one that judges it.

Tracking probes
---------------

The track_probe cell is 28.0 x 19.0 um. MPL and the two halves of MPH are
three equal units of 6/3 um in one row, MPH, MPL, MPH, with a dummy at each
end tied to VDD, so the two probes share one centroid. MND and MNO (4/4 um
each) are a pair with a shared source between dummies tied to VSS. The
switches and inverters stand in a column at the right. GREF and DREP are on
the left edge, PROBE_LOW and PROBE_HIGH on the right edge, all on metal3, with
VDD along the top edge and VSS along the bottom edge.

The rows on the block alone, probe_low_block and probe_high_block
(``benches/track_probe_ratio.sp``), hold DREP at the target drop below VDD and
read each probe's current against one DAC unit in saturation, behind a copy of
the DAC's reference diode fed with 10 uA. The lower probe gives 0.436 to 0.466
of a step and the upper one 0.986 to 1.019 over the four corners on the
extraction (``signoff run signoff/track_probe.toml``), inside the 0.4 to 0.6 and
0.8 to 1.2 of the whole-circuit rows probe_low and probe_high. The lower probe
reads low because MPL has only the replica drop across it and runs at the edge
of saturation (see the tracking notes, doc/tracking.rst). With both probes low,
the current at DREP is at most 1.3 nA, under 0.1% of a step.

Macro floorplan
---------------

The macro is 150.5 x 395.0 um. The core sits at the west edge, 100 um above
the south edge, so RFIN and RFS are the core's own metal3 at the macro's west
edge. The routed logic (80 x 80 um) sits below the core, 20 um in from the
west edge. Its code pins were placed by the flow (``flow/io.tcl``) exactly
under the core's DAC inputs, so the code bus runs straight up on metal2. The
bias filter sits above the core, turned by 180 degrees so that FILT faces the
core's FILT pin. The probes sit beside the filter, and the comparator above the
probes, mirrored so that INN faces D_rep's riser.

A channel east of the core carries the ground and supply straps on metal5 and
seven metal2 columns for the signals between the logic, the core and the
blocks above it (STROBE, CMP, PROBE_LOW, PROBE_HIGH, PD, GREF, and V_B with
the DAC's output). Between the logic and the core, and between the core and
the blocks above it, each net turns on a metal3 level of its own, so no two
nets of one layer meet. CMP leaves the comparator's west edge, passes over its
top and comes down its column, so that it never runs beside D_rep. No general
router is used, and no wire of the macro crosses the RF part of the core.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 58

   * - Pin
     - Edge
     - Layer
     - Position (um)
   * - RFS
     - west
     - metal3
     - y 182.0 to 186.9
   * - RFIN
     - west
     - metal3
     - y 192.0 to 200.0
   * - RFOUT
     - east
     - metal3
     - y 215.6 to 216.9
   * - VTGT
     - east
     - metal3
     - y 325.15 to 326.15
   * - IREF
     - south
     - metal2
     - x 10.06 to 10.38
   * - PD
     - south
     - metal2
     - x 12.84 to 13.16
   * - CLK, EN, TRACK, DONE
     - south
     - metal2
     - x 40.01, 50.13, 60.25, 70.37, each 0.14 wide
   * - CODE4 to CODE0
     - south
     - metal2
     - x 103, 105, 107, 109, 111, each 0.4 wide
   * - BAND
     - south
     - metal2
     - x 113, 0.4 wide
   * - VSS
     - south end of its strap
     - metal5
     - x 133.5 to 136.5
   * - VDD
     - south end of its strap
     - metal5
     - x 138.1 to 141.1

RFS sits beside RFIN on the west edge, so the off-core Lg and Ls reach the
macro from one side. RFOUT leaves on the east edge, away from the input, toward
the next stage.

Supply and ground
-----------------

VSS and VDD run as metal5 straps, 3 um wide, from the south edge to the top of
the comparator (x 133.5 to 136.5 and 138.1 to 141.1). The logic's metal5
stripes run east into them, its supply stripes passing under the ground strap
on metal4. The core's metal4 ground and supply tracks leave its east side to
the straps, and the metal3 straps of the filter, the probes and the comparator
reach them through via stacks. The filter's ground strap, on its top edge once
turned, reaches the ground strap on metal5 over the comparator, which has no
metal5. The replica's load top (VREP) joins the supply strap.

In the LEF, each supply pin is the south end of its strap below the first via,
and the rest of each strap lies under the obstruction that covers the macro.
From the south edge to the core, each strap and its metal4 track have about
2.5 ohm, about 2 mV at the core's 0.8 mA. This is not carried into the benches.

Wiring between the blocks
-------------------------

``make block-wiring`` extracts the macro and each block and writes
``spice/block_wiring.spice``: each net's capacitance in the macro less the
blocks' own. emelna_core carries these loads, so every whole-circuit bench of
``signoff/emelna.toml`` sees the wiring between the blocks as drawn.

=========== ========== ==================================================
Net         Wiring     Route
=========== ========== ==================================================
FILT        0.8 fF     straight up from the core to the filter
VB          44.9 fF    IDAC under the core, up the channel, over to VB and
                       the filter
DREP        11.3 fF    from the core's top edge to the probes and INN
VTGT        2.5 fF     from the east edge to INP
GREF        52.2 fF    under the core, up the channel, to the probes
CMP         55.6 fF    over the comparator and down the channel
STROBE      37.4 fF    up the channel to CLK
PROBE_LOW   35.1 fF    up the channel to the probes
PROBE_HIGH  33.8 fF    up the channel to the probes
=========== ========== ==================================================

RFOUT's stub from the core to the east edge adds 4.7 fF, which
``spice/core_wiring.spice`` carries with the estimated wiring outside the
macro. The V_B route is about 380 um long and has about 75 ohm. The DAC's output
current of about 75 uA drops about 6 mV along it. The drop raises the DAC's
output node, not V_B, and M_b still takes the whole current, so the resistance
is not carried into the benches.

The macro's own row
-------------------

macro_function_tt runs ``benches/macro_calib.sp`` on the whole extracted macro,
with the logic as its extracted transistors: PD falls at 0.3 us, EN rises at
1 us, one search runs at 1 MHz, and a 2.4 GHz tone 1.5 us after DONE gives the
calibrated gain. In the clean-clone CI run of commit 584f46b, where
``signoff run signoff/emelna_macro.toml`` ended SIGNOFF PASS, the search at tt
ended on code 12, 7.51 us after EN, with 12.83 dB of calibrated gain and
0.933 mW from the supply, against code 12 and 12.65 dB in the row function_tt
of ``signoff/emelna.toml``, where the logic co-simulates from its RTL. The
corners are left to the rows of ``signoff/emelna.toml``, which simulate the
same drawn blocks with the wiring between them, because one search of the
macro takes 553 s of ngspice time.
