Drawn core
==========

lna_core (the amplifier, the replica and the bias DAC) is drawn in Magic by
``layout/lna_core.tcl``, which places the kit's devices with the kit's own
device procedures and joins them by explicit wires. The amplifier and replica
part is drawn by ``layout/core_rf.tcl`` and the DAC by ``layout/core_dac.tcl``.
``make layout`` writes ``build/layout/lna_core.gds``, and ``make
layout-picture`` draws ``doc/lna_core_layout.png`` from it with KLayout.

.. image:: lna_core_layout.png

``signoff run signoff/lna_core.toml`` checks the drawing. Both DRC decks
(KLayout and Magic's full rules) report no error, netgen matches the layout to
``spice/lna_core.spice`` and its three leaves, and the extracted netlist
(capacitance only) is the one that every bench of ``signoff/emelna.toml``
simulates. Antenna and density rules are not run.

Floorplan
---------

The core is 118.5 um wide and 152 um tall, and its drawn area is 18 012 um²
(figure lna_core.area_um2). The DAC (103 x 70 um) sits at the bottom. The
amplifier and replica part (118.5 x 72 um) sits 10 um above it, behind a
substrate tap row along its lower edge. Three metal4 tracks in the gap carry
V_C, VSS and VDD between the parts.

The RF path runs left to right. RFIN enters at the left edge into C_dc (two
30 x 30 um MIM units stacked), G runs into the gate bars of the M1 array, the
drains rise to the cascode row, and RFOUT runs along a bus through R_D to the
right edge. RFS leaves the left edge just below RFIN, so the off-core Ls sees a
short loop. C_VC sits at the right of the array.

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
   * - IREF, PD, CODE4 to CODE0, HALF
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
cross-coupled quad at the centre. This holds the M1R to M1 ratio, which the
search cannot see, and the M_b to M1R ratio, which uses up DAC range. The
cascode row above holds a half of M2 over each pair of M1 units, M2B over the
left half of the quad and M2R over its right half, with M2C at the end, so
the drains of M1, M1R and M_b rise straight to their cascodes. netgen merges
the halves into the schematic's single devices.

The load row holds eleven equal res_high_po units (W = 5.73 um, L = 3.1 um):
a dummy, four R_rep units, R_D, four R_rep units and a dummy. R_rep is chained
from DREP beside R_D to VREP and jumps R_D on metal4, so R_rep = 8 R_D across
a gradient.

The DAC units form one array of 5 rows by 11 columns, inside a ring of dummy
units, with n-tap strips between the rows. Row 0 is at the bottom:

.. code-block:: text

   row 4:  C 2 1 4 B R 3 B 4 3 B
   row 3:  C 4 B 3 4 2 B 4 3 B 4
   row 2:  B R 4 B 4 0 4 B 4 R B
   row 1:  4 B 3 4 B 2 4 3 B 4 C
   row 0:  B 3 4 B 3 R B 4 1 2 H

Digits are the binary groups (4 is the MSB), R the reference, B the base, C
the I_C units and H the half-LSB cell. Every unit at (r, c) pairs with one of
its group at (4 - r, 10 - c), and MU0 sits at the centre, so the reference,
the base and every binary group have their centroid at the array centre. The
pairs were also chosen so both sides of each carry hold nearly equal sums of
squared distance from the centre, which cancels most of a bowl-shaped
gradient. The I_C units and the half cell are not centred. Each group's source
switches are one multi-finger device beside the array, with the code
inverters below.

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
     - 0.67 ohm
     - metal2 and metal3 bus 0.41, via2 0.07, metal3 drops 0.04, strips 0.15
   * - M1 source contacts
     - 0.55 ohm
     - six diffusion contacts of 185 ohm a strip, over 56 strips
   * - In all
     - 4.4 ohm
     -

The benches carry the 4.4 ohm as ``rinput_loop`` in series at RFIN
(``r_input_loop`` in ``benches/offcore.spice``), where in the series input
loop it acts nearly as at the gate. Every signed-off gain, noise figure and
S11 includes it.

Added capacitance
-----------------

From ``build/extracted/lna_core.spice``:

.. list-table::
   :header-rows: 1

   * - Net
     - Added
     - Largest terms
   * - G
     - 70.5 fF, not counting 163.7 fF to RFIN
     - VSS 29.9, RFS 20.4, DM 14.1, VB 3.2 fF
   * - DM
     - 54.5 fF
     - RFS 24.1, G 14.1, RFOUT 5.5, VC 5.4, VSS 4.2 fF
   * - RFOUT
     - 25.2 fF
     - VSS 9.1, DM 5.5, VC 3.7 fF

Both G and DM exceed the 30 fF that the plan allowed. On G most of it comes
from the 192 gate contact heads and their field poly, which the two-sided
contacts need, and on DM from the coupling between neighbouring source and
drain strips of the 4 um fingers. The 163.7 fF between G and RFIN is the
metal4 over C_dc's own plates, in parallel with its 3.6 pF. The cost is
carried in every extracted figure below, and the noise it cost was won back
in the circuit (see the design failures).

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

Worst S11 from 2.35 to 2.45 GHz with the real load on the output (rf bench,
``signoff run signoff/emelna.toml``, extracted lna_core):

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
by block (``benches/noise_table.py``). On the extracted core, with the 4.4 ohm
estimate in place, on both boards:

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
extracted ones are from ``signoff run signoff/emelna.toml``.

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
