Temperature tracking
====================

A search sets the code once, but the PTAT target moves by 0.5 mV/K after it. The
model's temperature record moves the searched code by about seven steps from 0
to 70 °C, and a code held over that range costs up to about 1.5 dB of gain (see
the model notes, doc/model.rst). With TRACK high after a search, the logic
checks the held code every 16 CLK periods and moves it by one step when the
replica drop has left a window around the target. The check sequence, its
timing and the gated comparator strobe are described in the logic notes
(doc/logic.rst). This page covers the analog side and the runs that judge it.

A check never moves V_B, the main gate or CODE. It only shifts the drop that the
comparator sees, by steering small copies of the DAC's own cells into D_rep
while M2R's cascode holds M1R and V_B where they are:

============ ========================== ====================================
Probe        Current at D_rep           Drop that the comparator sees
============ ========================== ====================================
PROBE_LOW    half a DAC step sourced    drop(c), half a step below the
                                        operating point drop(c + 0.5)
PROBE_HIGH   one DAC step drawn         drop(c + 1.5), one step above it
============ ========================== ====================================

The code steps down when the drop exceeds the target at both probes and up when
it exceeds it at neither. The window is therefore 1.5 steps wide, from half a
step below the operating point to one step above it, and after any step the
target lies at least half a step (about 2.4 mV) inside the new window.

Probe cell
----------

The probes sit in a leaf cell of their own, track_probe (xschem), at D_rep
beside the comparator. They mirror the DAC's reference diode through GREF, which
lna_core brings out as a pin for them (see the layout notes, doc/layout.rst), so
the probe currents follow the DAC step over process, supply and temperature, and
they will halve with every DAC current in the sub-GHz setting.

========= ============================ ==========================================
Device    Size                         Function
========= ============================ ==========================================
MPL       pfet_01v8_lvt 6/3 µm         half a DAC unit, as the half-LSB cell,
                                       sourced into D_rep
SWL       pfet_01v8 2/0.15 µm          source switch of MPL, as in the DAC
MPH       pfet_01v8_lvt 12/3 µm, nf 2  one DAC unit into the NMOS mirror
SWH       pfet_01v8 2/0.15 µm          source switch of MPH
MND, MNO  nfet_01v8 4/4 µm each        1:1 mirror that draws one step from D_rep
MNOFF     nfet_01v8 0.5/0.15 µm        empties the mirror gate while the probe
                                       is off
inverters pfet 1/0.15, nfet 0.5/0.15   switch drive from PROBE_LOW, PROBE_HIGH
========= ============================ ==========================================

The plan left the probes' place open among bias_dac, lna_replica and a leaf of
their own. A leaf of their own leaves the DAC's common-centroid array and the
replica row of the drawn core as they were, at the cost of one more pin on
lna_core. The probes are drawn (layout/track_probe.tcl, see the macro notes,
doc/macro.rst), and every whole-circuit bench simulates them from their
extraction, with the 52 fF of the macro's GREF route between the core and the
probes.

MPL has only the replica drop across it, 137 to 172 mV over the corners, so it
runs close to the edge of saturation. Its current falls well short of half a
step where the drop is smaller than any target (see the design failures,
doc/failures.rst), which is why the probe bench measures at the code that
straddles the target.

The bench track_probe (own stretch rows probe_low and probe_high, every corner at
1.08 and 1.32 V) finds that code with the probes off, turns each probe on in
turn, and prints each shift of the drop in DAC steps. From
``signoff sim signoff/emelna.toml track_probe --corner tt,ss_cold,ss_hot,ff_hot``,
lna_core extracted and track_probe on its schematic:

======== ====== ==== ======== ================ =================
Corner   Supply Code Step, mV PROBE_LOW, steps PROBE_HIGH, steps
======== ====== ==== ======== ================ =================
tt       1.08   15   4.49     0.489            1.059
tt       1.32   14   4.72     0.461            1.044
ss_cold  1.08   10   5.00     0.507            1.058
ss_cold  1.32   8    5.26     0.461            1.050
ss_hot   1.08   15   5.17     0.508            1.066
ss_hot   1.32   14   5.41     0.483            1.058
ff_hot   1.08   24   3.91     0.488            1.061
ff_hot   1.32   22   4.20     0.456            1.024
======== ====== ==== ======== ================ =================

Both probes stay within 9% of their nominal shift, inside the 20% at which the
window would narrow to about 0.2 step. Mismatch between the probe devices and
the DAC units was not sampled in this bench.

Track bench
-----------

The track bench (rows track_code, track_drop_error, track_gain, track_hold and
track_gate_step, at every corner) runs the whole circuit with the logic in
d_cosim and lna_core extracted. ngspice holds one temperature through a
transient, so a change of die temperature is emulated by the target alone,
which is the largest part of the drift. TRACK is high from the start, so it is
already high before DONE rises.

================ ============================================================
Time             Event
================ ============================================================
0 to 0.5 µs      PD high, with STROBE high and CODE 10000 from the start
3.1 µs           EN rises, and the search runs at the target of the far end of
                 the range (70 °C for corners at or below 27 °C, 0 °C above)
about 11 µs      DONE rises, and tracking starts
27 and 43 µs     two checks at the steady target
46.5 µs          VTGT steps to the corner's own target in 100 ns, through the
                 same 1 kΩ source
from 59 µs       checks step the code at three periods a step
90.5 µs          TRACK falls, half a period before the check slot at 91 µs,
                 so the check of that slot is stopped before its end and the
                 code holds
95 µs            20 ns tone at 2.4 GHz for the gain after tracking
95.1 and 99.1 µs EN falls and rises again, and a second search at the corner's
                 own target gives the reference code
================ ============================================================

The bench prints ``code_error`` (the tracked code against the reference code),
``drop_error_mv`` (\|V(VTGT) − V(D_rep)\| 0.51 µs before the tone, with the
probes off), ``gain_db``, ``hold_changes`` (code steps between the end of the
search and the target step, from the total movement of CODE) and
``gate_step_mv`` (the peak-to-peak movement of the main gate from 20 µs to the
step, which covers both steady checks). The step of the run is capped at 5 ns
outside the tone, and a pulse source forces a breakpoint every 20 ps from 1 ns
before the tone to its end.

Results
~~~~~~~

From the ``signoff run signoff/emelna.toml`` of ``.ci/run`` on a clean clone,
with lna_core extracted and with the bias filter, the comparator and the probes on
their schematics:

======== ========== ======= ========= ========== ======== ============ ==========
Corner   Far target Tracked Reference Code error Gain, dB Drop error,  Gate step,
         code       code    code                          mV           mV
======== ========== ======= ========= ========== ======== ============ ==========
tt       20         15      15        0          12.84    0.12         0.17
ss_cold  17         10      10        0          12.57    0.56         0.11
ss_hot   9          15      16        1          12.32    4.11         0.20
ff_hot   14         22      22        0          12.73    1.45         0.28
======== ========== ======= ========= ========== ======== ============ ==========

No code moved during the steady checks (``hold_changes`` 0 at every corner).
At ss_hot the tracked code ends one below the search's, because the target lies
in the upper part of the window, and the drop error (4.1 mV) stays within one
step as the window allows. Each run took 174 to 209 s of ngspice time in that CI run.

Before the review of tracking, TRACK fell at 93 µs, on the edge that ends the
last check, and whether that check stepped depended on the order of events at
the bridges. The figures above are the same as those of the earlier runs, so
that check had held in each of them.

Comparator noise and chatter
----------------------------

A held code moves only when both decisions of a check read the same way, so
noise in the comparator can move it without any change of temperature. The
worst target lies a quarter step inside the window, where the windows of two
codes overlap. The strongarm_noise bench estimates the comparator's
input-referred noise from .noise (see the comparator notes, doc/strongarm.rst),
and ``benches/chatter_rate.py`` turns it into the rate at which a held code
moves. It takes each decision as its true sign plus Gaussian noise, follows a
check that steps with its repeats, and solves the chain over the codes::

   python3 benches/chatter_rate.py build/signoff/emelna/spec/strongarm_noise/*/run.log

From the same CI run, with lna_core extracted and the comparator, the probes
and the bias filter on their schematics:

======== ============ =============== ================ ===============
Corner   Noise, steps Moves per 1000  Moves per 1000   Gain step of
                      checks, edge    checks, quarter  one move
                                      step inside
======== ============ =============== ================ ===============
tt       0.035        below 10⁻⁹      below 10⁻⁹       0.17 to 0.19 dB
ss_cold  0.027        below 10⁻⁹      below 10⁻⁹       0.21 to 0.22 dB
ss_hot   0.033        below 10⁻⁹      below 10⁻⁹       0.21 to 0.22 dB
ff_hot   0.045        below 10⁻⁹      1.4·10⁻⁵         0.14 to 0.15 dB
======== ============ =============== ================ ===============

The rate would reach one move per 1000 checks at 0.081 step of noise, 1.8 times
the ff_hot estimate, so a step is taken on one check and not on two agreeing
ones. The gain step is the transistors' gain at a held code against the
searched code one step away, from the model's temperature record (see the
model notes, doc/model.rst). The estimate leaves out the noise of the SoC's
VTGT source.
