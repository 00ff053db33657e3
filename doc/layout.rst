Drawn core
==========

lna_core (the amplifier, the replica and the bias DAC) is drawn in Magic by
``layout/lna_core.tcl``, which places the kit's devices with the kit's own
device procedures and joins them by explicit wires. The amplifier and replica
part is drawn by ``layout/core_rf.tcl`` and the DAC by ``layout/core_dac.tcl``.
``make layout`` writes ``build/layout/lna_core.gds`` and the GDS of the other
drawn blocks, and ``make layout-picture`` draws ``doc/lna_core_layout.png``
from it with KLayout. The comparator, the bias filter, the tracking probes and
the macro that joins them to the core and the logic are described in the
macro notes, doc/macro.rst.

.. image:: lna_core_layout.png

The picture is drawn by ``make layout-picture`` from the GDS of the drawing
with the BAND strap.

``signoff run signoff/lna_core.toml`` checks the drawing. Both DRC decks
(KLayout and Magic's full rules) report no error, netgen matches the layout to
``spice/lna_core.spice`` and its three leaves, and the extracted netlist
(capacitance only) is the one that every bench of ``signoff/emelna.toml``
simulates. Antenna and density rules are not run.

Floorplan
---------

The core is 118.5 um wide and 152 um tall, and its drawn area is 18 012 um²
(figure lna_core.area_um2 of ``signoff run signoff/lna_core.toml``). The DAC
(103 x 70 um) sits at the bottom. The amplifier and replica part
(118.5 x 72 um) sits 10 um above it, behind a substrate tap row along its
lower edge. Three metal4 tracks in the gap carry V_C, VSS and VDD between the
parts, and BAND rises on metal3 beside the DAC and on metal2 through the
amplifier part to the bypass switches.

The RF path runs left to right. RFIN enters at the left edge into C_dc (two
30 x 30 um MIM units stacked), G runs into the gate bars of the M1 array, the
drains rise to the cascode row, and RFOUT runs along a bus through R_D to the
right edge. RFS leaves the left edge just below RFIN, so the off-core Ls sees a
short loop. C_VC sits at the right of the array. The two load rows and the row
of bypass switches sit above the RFOUT bus.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Layer
   * - RFIN, RFS
     - left of the amplifier part
     - metal3
   * - RFOUT
     - right of the amplifier part
     - metal3
   * - FILT, VB, DREP, VREP
     - top
     - metal2
   * - IREF, PD, CODE4 to CODE0, HALF, BAND
     - bottom
     - metal2
   * - IDAC, GREF
     - bottom
     - metal3
   * - VDD, VSS
     - both parts, joined in the gap
     - metal3 and metal4

GREF is the gate line of the DAC's reference diode. Its metal3 bus runs down
to the bottom edge beside IDAC, so that the tracking probes (the track_probe
cell, outside the core) mirror the DAC's own reference.

IDAC and VREP are joined to VB and VDD one level up, in emelna_core, so a
testbench can read the DAC and replica currents through sources. The inner
nets G, DM, NB and DR1 are labelled for the benches' probes.

Matching
--------

M1 (eight units of 12 fingers of 4 um), M1R and M_b form one array of two rows
with a dummy at each end of each row:

======= ======= ==== ==== ======= ======= ==== ==== =======
Row A   dummy   M1   M1   M_b/2   M1R/2   M1   M1   dummy
Row B   dummy   M1   M1   M1R/2   M_b/2   M1   M1   dummy
======= ======= ==== ==== ======= ======= ==== ==== =======

M1R and M_b are each split into two halves of six fingers, placed as a
cross-coupled quad at the centre. In every M1-type unit the source strips are
strapped low in the finger and the drain strips only at mid-finger, 1.8 um
from the gate bar above, with the source strap between the drain strap and
the gate bar below. This keeps DM metal away from the gate contacts, which
both finger ends still carry. This holds the M1R to M1 ratio, which the
search cannot see, and the M_b to M1R ratio, which uses up DAC range. The
cascode row above holds a half of M2 over each pair of M1 units, M2B over the
left half of the quad and M2R over its right half, with M2C at the end, so
the drains of M1, M1R and M_b rise straight to their cascodes. The M2 halves
carry DM on their inner strips and RFOUT on the strips that include the end
strips, so the end diffusion is on RFOUT. netgen merges the halves into the
schematic's single devices.

Two load rows of res_high_po units (W = 5.73 um) sit one above the other in
the same columns:

======= ======= ======== ======== ====== ======== ======== =======
Row     col 0   cols 1-4          col 5  cols 6-9          col 10
======= ======= ======== ======== ====== ======== ======== =======
upper   dummy   R_rep2 (L = 3.8)  R_D2   R_rep2 (L = 3.8)  dummy
lower   dummy   R_rep1 (L = 2.5)  R_D1   R_rep1 (L = 2.5)  dummy
======= ======= ======== ======== ====== ======== ======== =======

In each row R_rep is chained around its R_D and jumps it on metal4, so
R_rep1 = 8 R_D1 and R_rep2 = 8 R_D2 hold across a gradient. The lower string
runs from DREP (column 9) to DXR (column 4), and the upper one from DXR
(column 4) to VREP (column 9). R_D1 joins the RFOUT bus to DX, and R_D2 joins
DX to VDD.

The bypass switches form one row of nine equal cells above the load rows,
each of six fingers of 5 um (L = 0.35 um) in its own n-well and tap ring:
eight cells make MBY and the middle one MBYR, so MBYR has exactly an eighth
of MBY's fingers in the same surroundings. Every source and well is at the
VDD end (VDD for MBY, VREP for MBYR), the drains go to DX and DXR, and one
metal1 bar joins every gate to BAND.

The DAC units form one array of 5 rows by 11 columns, inside a ring of dummy
units, with n-tap strips between the rows. Row 0 is at the bottom:

.. code-block:: text

   row 4:  X 3 1 2 4 3 4 3 2 C X
   row 3:  c 4 B 4 r H R 4 B B 4
   row 2:  X 4 3 4 P 0 p 4 3 4 X
   row 1:  4 B B 4 R B r 4 B 4 c
   row 0:  X C 2 3 4 3 4 2 1 3 X

Digits are the binary groups (4 is the MSB), R the reference and P its half
cell, r and p the reference units that BAND switches in, B the base, C the
I_C units, c the I_C units that BAND switches in, H the half-LSB cell and X a
dummy whose terminals are all on GREF. Every unit at (r, c) pairs with one of
its group at (4 - r, 10 - c), and MU0 sits at the centre, so both reference
groups' whole units, C, c, the binary groups and all but one base unit have
their centroid at the array centre. The half cells P and p mirror each other
beside MU0, and so do H and the odd base unit. The pairs were also chosen so
both sides of each carry hold nearly equal sums of squared distance from the
centre, which cancels most of a bowl-shaped gradient. Each group's source
switches are one multi-finger device below the array, with the code
inverters below them. The BAND inverter sits under SR2's switch and drives
both SR2's and SC2's gates.

Resistance that the extraction cannot show
------------------------------------------

The extraction holds capacitance only, and the kit's FET models leave out gate
resistance (the noise analysis gives every M1 finger a zero gate-resistance
term). The input-loop resistance is therefore estimated from the drawing, with
48.2 ohm per square of poly, 12.8 ohm per square of local interconnect,
0.125 ohm per square of metal1 and metal2 and 0.047 ohm per square of metal3
and metal4, and per cut 152 ohm (poly contact), 185 ohm (diffusion contact),
9.3 ohm (mcon), 4.5 ohm (via1) and 3.41 ohm (via2 and via3). Each finger's
current is taken as split between its two gate contacts, and a load spread
along a wire as a third of its end-to-end resistance.

.. list-table::
   :header-rows: 1

   * - Part
     - Estimate
     - Arithmetic
   * - M1 gate poly
     - 2.2 ohm
     - 26.7 squares (1285 ohm) a finger, contacted at both ends: 1285/12 = 107 ohm,
       plus 152/2 ohm of contacts and about 30 ohm of neck, over 96 fingers
   * - G wiring
     - 1.0 ohm
     - metal4 from C_dc 0.12, via stacks 0.14, metal2 spine 0.03, gate bars
       0.67, mcon 0.05
   * - RFS wiring
     - 0.83 ohm
     - metal2 and metal3 bus 0.41, via2 0.12, metal3 drops 0.08, strips 0.22
   * - M1 source contacts
     - 0.55 ohm
     - six diffusion contacts of 185 ohm a strip, over 56 strips
   * - In all
     - 4.6 ohm
     -

The RFS figure is for the drawing with the BAND strap. Its source straps are
0.8 um tall with three mcons and two via1 cuts a strip, one row of via2 cuts a
strap, and 1 um metal3 drops between the bus and the upper row, where the
earlier drawing had 1.1 um straps, five mcons and three via1 cuts a strip,
two rows of via2 cuts and 2 um drops. The benches carry the estimate as
``rinput_loop`` in series at RFIN (``r_input_loop`` in
``benches/offcore.spice``), where in the series input loop it acts nearly as
at the gate. Every signed-off gain, noise figure and S11 includes it. At
ss_hot, 4.6 ohm instead of the earlier 4.4 ohm raises the 2.4 GHz noise figure
by 0.017 dB.

Outside the input loop, the M1 drains reach DM through six diffusion contacts
a strip, 185/6 ohm over 48 drain strips, about 0.64 ohm in series with M2's
source. The benches do not carry it, because DM is inside the extracted
netlist that signoff hands them. A resistor of 0.64 ohm placed by hand between
the M1 drains and DM in a copy of the extracted netlist (rf bench at ss_hot,
through a configuration whose ``extracted`` key names the copy) raised the
noise figure from 5.548 to 5.556 dB and lowered the gain by 0.02 dB.

Added capacitance
-----------------

From ``build/extracted/lna_core.spice`` (``signoff extract
signoff/lna_core.toml lna_core``, extracted lna_core of the drawing with the
BAND strap):

.. list-table::
   :header-rows: 1

   * - Net
     - Added
     - Largest terms
   * - G
     - 62.7 fF, not counting 163.7 fF to RFIN
     - VSS 30.0, RFS 18.3, DM 8.2, VB 3.2 fF
   * - DM
     - 43.3 fF
     - RFS 22.3, G 8.2, RFOUT 5.5, VC 3.2, VSS 3.2 fF
   * - RFOUT
     - 27.9 fF
     - VSS 9.9, VC 5.6, DM 5.5, DREP 2.2 fF

Both G and DM exceed the 30 fF that the plan allowed. On G most of it comes
from the 192 gate contact heads and their field poly, which the two-sided
contacts need. On DM about 7 fF to G and 18 fF to RFS sit inside the M1
fingers, between the drain contact strips and the gates and source strips.
The 163.7 fF between G and RFIN is the metal4 over C_dc's own plates, in
parallel with its 3.6 pF.

The DM-to-G coupling is the costly term, because the stage gain multiplies
it. The rf bench at ss_hot gave 5.53 dB at 2.4 GHz on this extraction with the
earlier 4.4 ohm input-loop estimate (5.548 dB with 4.6 ohm), and these costs
when a term is removed by hand from the extracted netlist (the netlist handed
to the bench through the configuration's ``extracted`` key):

========================= ==================
Removed                   Noise figure drop
========================= ==================
DM to G, 8.2 fF           0.11 dB
every DM term, 43 fF      0.20 dB
G to RFS, 18 fF           0.07 dB
G to VSS, 30 fF           0.05 dB
========================= ==================

Input match
-----------

The added gate capacitance moved the input resonance from near 2.33 GHz to
2.12 GHz at tt with the 10 nH Lg of the schematic. Lg was then set to 8 nH by
rf runs at 7.5, 8 and 8.5 nH at every corner, which put the minimum of S11
near 2.36 GHz, with Ls at 1.5 nH. To meet the stretch IIP3, Ls is now 1.9 nH
and Lg 7.7 nH (``l_source`` and ``l_gate`` in ``benches/offcore.spice``, see
the design failures). The larger Ls brings the real part of the input up to
about 50 ohm, and the minimum of S11 now sits near 2.41 GHz. The rf bench takes
``l_gate``, ``l_source`` and ``r_input_loop`` from a row or the command line,
so you can repeat such a run, for example::

   signoff sim signoff/emelna.toml rf --corner ss_hot --at l_gate=7.5n --at l_source=1.9n

On the drawing with the BAND strap the same board gives a worst S11 from 2.35
to 2.45 GHz of -22.2 dB at tt, -21.8 dB at ss_cold, -22.2 dB at ss_hot and
-22.5 dB at ff_hot (``signoff sim signoff/emelna.toml rf --corner
tt,ss_cold,ss_hot,ff_hot``). The sub-GHz board, Lg of 58 nH and Ls of 0.3 nH
(``l_gate_subghz`` and ``l_source_subghz``), was chosen on this extraction by
rf runs with band = 1 at every corner, with Lg of 56, 58, 60, 62, 66 and 72 nH
and Ls of 0.3 and 0.6 nH. Its worst S11 from 863 to 928 MHz is -12.7 dB at
tt, -13.0 dB at ss_cold, -13.1 dB at ss_hot and -12.2 dB at ff_hot; Lg of
56 nH and 62 nH read -9.5 and -7.6 dB at their worst corner.

Worst S11 from 2.35 to 2.45 GHz with the real load on the output (rf bench,
``signoff run signoff/emelna.toml``, extracted lna_core of the drawing before
the BAND strap):

======== ======================== ========================
Corner   Lg 8 nH, Ls 1.5 nH       Lg 7.7 nH, Ls 1.9 nH
======== ======================== ========================
tt       -19.0 dB                 -24.7 dB
ss_cold  -18.9 dB                 -24.1 dB
ss_hot   -19.0 dB                 -24.5 dB
ff_hot   -19.2 dB                 -25.3 dB
======== ======================== ========================

Noise contributions
-------------------

``make noise-table`` runs rf at ss_hot and groups the output noise at 2.4 GHz
by block (``benches/noise_table.py``). On the extracted core of the drawing
with the BAND strap, with the 4.6 ohm estimate in place and the board of Lg
7.7 nH and Ls 1.9 nH, where R_D is R_D1 with its bypass switch:

======================== =====================
Block                    Share
======================== =====================
source (50 ohm)          31.4%
Lg loss                  4.9%
Ls loss                  0.5%
input-loop estimate      2.9%
M1                       18.2%
M2                       25.6%
R_D                      14.4%
R_D bypass (MBY)         1.4%
R_iso                    0.7%
the rest                 0.1%
======================== =====================

The switch's share is its on-resistance's part of the load, which the search
sets as a whole: R_rep carries MBYR at the same ratio. On the extracted core of
the drawing before the BAND strap, with the 4.4 ohm estimate in place, on both
boards:

======================== ===================== =====================
Block                    Lg 8 nH, Ls 1.5 nH    Lg 7.7 nH, Ls 1.9 nH
======================== ===================== =====================
source (50 ohm)          30.8%                 30.3%
Lg loss                  4.9%                  4.7%
Ls loss                  0.4%                  0.5%
input-loop estimate      2.7%                  2.7%
M1                       19.0%                 17.8%
M2                       26.4%                 27.2%
R_D                      15.1%                 16.1%
R_iso                    0.7%                  0.6%
the rest                 0.1%                  0.1%
======================== ===================== =====================

The cascode M2 adds more noise than M1, because the capacitance on DM lets its
channel noise through at 2.4 GHz. The same split on the schematic gives M2
26.1% at ss_hot, so that share comes from the circuit more than from the
layout. A cascode of half the width was tried on the schematic and gained only
0.05 dB at ss_hot (see the design failures).

From schematic to extracted
---------------------------

Both columns come from the same sources, with the earlier board (Lg of 8 nH,
Ls of 1.5 nH) and the 4.4 ohm estimate, and were not run again on the new
board. The schematic runs are ``signoff sim signoff/emelna.toml rf
--schematic`` and ``calib --samples 0 --schematic`` at each corner, and the
extracted ones are from ``signoff run signoff/emelna.toml``, both on the
circuit and drawing before the BAND strap.

=========================== =========== ===========
Figure                      Schematic   Extracted
=========================== =========== ===========
Calibrated gain, tt         14.32 dB    13.13 dB
Noise figure, tt            4.33 dB     4.76 dB
Noise figure, ss_hot        5.13 dB     5.64 dB
Worst S11 in band, tt       -12.7 dB    -19.0 dB
Supply power, tt            0.907 mW    0.907 mW
=========================== =========== ===========

The schematic's S11 is worse only because Lg is chosen for the extracted gate
capacitance. The gain falls by about 1.2 dB, most of it from the lower Q of
the input network with the added gate capacitance.
