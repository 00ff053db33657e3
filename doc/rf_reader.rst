RF reader
=========

The package ``emelna_rf`` turns the ngspice results of the rf bench into the
small-signal figures of the specification's table of rows. It reads the
two-port S-parameters that ``wrs2p`` writes after an ``sp`` analysis, and two
``.noise`` results at 2.4 GHz, one with the source resistor noisy and one with
it silent. The Touchstone file is read with scikit-rf, and Rollett K comes from
scikit-rf's own stability factor. The noise files are read with plain Python.

Every figure is printed as a ``name = number`` line on standard output, and
progress goes to standard error. A file that is missing, empty, cut short or
garbled, a NaN, or data that does not reach a required frequency stops the
reader with a message and exit status 1, and no figure is printed.

Figures
-------

============== ================================================================ ==================
Figure         Definition                                                       Frequencies
============== ================================================================ ==================
s11_db         worst input reflection in dB with port 2 open, so that the        2.35 to 2.45 GHz
               150 fF next stage inside the two-port is the only load
s11_50ohm_db   worst S11 in dB with 50 ohm on port 2                            2.35 to 2.45 GHz
k_min          least Rollett K                                                  0.1 to 10 GHz
delta_max      greatest abs(S11 S22 - S12 S21)                                  0.1 to 10 GHz
nf_db          noise figure with the source at T0 = 290 K                       2.4 GHz
============== ================================================================ ==================

The reflection with port 2 open is computed from the 50 ohm data as
S11 + S12 S21 / (1 - S22). Both reflections are judged on the samples inside
the band and on values interpolated at 2.35 and 2.45 GHz, so a sweep whose grid
misses the band edges still sees them. A reflection below -300 dB is printed as
-300 dB.

The reader needs at least 5 samples in the S11 band and at least 100 samples
from 0.1 to 10 GHz. A frequency counts as reached when it lies within one part
in a million of the sample. The reference impedance in the file must be 50 ohm.

Noise figure
------------

The noise figure is referred to a source at T0 = 290 K while the amplifier and
the source resistor sit at the simulation temperature T. You therefore run
``.noise`` twice on the same circuit, first as it is and then with
``noisy=0`` on the source resistor, and read the output noise density of each
run. With N_total and N_quiet for the squared densities (V²/Hz), the source
resistor contributes::

    N_source(T) = N_total - N_quiet

and at 290 K it would contribute N_source(T) · 290 K / T. The noise figure is::

    F = 1 + N_quiet / (N_source(T) · 290 K / T),   nf_db = 10 log10 F

The reader also checks the source temperature against ``--temp``. The ratio of
``onoise_spectrum`` to ``inoise_spectrum`` is the gain H from the source EMF to
the output, so the source temperature is N_source(T) / (4 k R_s H²). It must
agree with ``--temp`` within 0.1%. This catches a temperature given in kelvin,
a source resistance other than ``--source-ohms``, a quiet run that silenced
more than the source resistor, and files from two different circuits (their
gains must also agree within 10 ppm).

A noiseless load on the output scales every noise contribution alike, so it
leaves F unchanged. The noise deck therefore leaves the output open, with the
150 fF next stage inside the DUT as in operation.

Files
-----

The Touchstone file is the one that ``wrs2p`` writes: Touchstone 1, one data
line of 9 numbers per frequency, option line ``# Hz S RI R 50``. Its name must
end in ``.s2p``, its frequencies must rise, and its last line must end with a
newline, since ngspice ends every line and a missing one means a cut file.
The option line can also give kHz, MHz or GHz and the MA or DB formats.

Each noise file is the output of ``wrdata`` with ``wr_singlescale`` and
``wr_vecnames`` set, for the vectors ``onoise_spectrum`` and
``inoise_spectrum`` of the noise spectrum plot, in V/√Hz::

     frequency       onoise_spectrum inoise_spectrum
     2.40000000e+09  4.72594737e-10  1.89037895e-09

The header must be exactly these three names. The file may hold several
frequencies, and one of them must be 2.4 GHz. The densities must be in V/√Hz,
as ngspice gives them by default, and squared densities fail the temperature
check.

Worked example
--------------

The two decks below measure a linear stand-in for the amplifier, and the tests
run them exactly as shown. Your rf bench follows the same pattern with the
amplifier's netlist in place of ``rf_example_dut.spice``. signoff supplies
``.temp`` and ``{vdd}``, which is why the decks carry neither.

.. literalinclude:: ../tests/cases/rf_example_sp.cir
   :caption: S-parameters

.. literalinclude:: ../tests/cases/rf_example_noise.cir
   :caption: Noise

Run both decks in a clean folder and then the reader::

    rm -f rf_example.s2p rf_noise_total.txt rf_noise_quiet.txt
    ngspice -b rf_example_sp.cir
    ngspice -b rf_example_noise.cir
    python3 -m emelna_rf --touchstone rf_example.s2p \
        --noise-total rf_noise_total.txt --noise-quiet rf_noise_quiet.txt \
        --temp "$SIGNOFF_TEMP"

At 27 C this prints::

    s11_db = -10.4923
    s11_50ohm_db = -17.1231
    k_min = 1.73121
    delta_max = 0.794086
    nf_db = 3.24211

Note these points when you write the bench:

- An ``sp`` port source loads its node with its 50 ohm at DC too. Placed
  directly on RFOUT it would pull the drain down, so port 2 is coupled through
  1 mF. A 1 F capacitor upsets the solver and moves S by up to 1e-3.
- ``wrs2p`` needs ``.csparam Rbase=50``. It writes that value into the option
  line whatever the ports' ``z0`` are, so keep the two equal.
- The internal 50 ohm of a port source makes no noise in ``.noise``. The noise
  deck therefore drives the input from an ordinary source through ``Rsrc``.
- ngspice returns 0 even when a command in a control block fails (``wrs2p``
  without ``Rbase``, for example). Delete the old result files before each run
  so that the reader cannot pick them up.
- Do not select KLU, because it breaks ``.noise``.

Command line
------------

============================= ==================================================
Option                        Meaning
============================= ==================================================
``--touchstone FILE.s2p``     S-parameters from ``wrs2p``, both ports at 50 ohm
``--noise-total FILE``        noise run with the source resistor noisy
``--noise-quiet FILE``        noise run with ``noisy=0`` on the source resistor
``--temp CELSIUS``            simulation temperature in degrees Celsius
``--source-ohms OHMS``        source resistance, 50 by default
============================= ==================================================

Every option but ``--source-ohms`` is required. The figures are printed with
six significant digits.

Tests
-----

``tests/test_rf_reader.py`` runs small ngspice decks from ``tests/cases`` and
compares the reader with answers worked out by hand. ngspice must be on the
path, and a missing ngspice fails the tests. The tests insert ``.temp`` and
``.param vdd`` after the title line of each deck, as signoff does.

==================== ==============================================================
Case                 Known answer
==================== ==============================================================
matched load         s11_db and s11_50ohm_db below -40 dB, with 50 ohm on each
                     port and the ports coupled by 1 Mohm
T pad, ratio 2       K = (1 + a⁴)/(2a²) = 2.125 at a = 0.5, delta_max = 0.25
T pad at 290 K       nf_db = 6.0206 (F = 4) within 0.001 dB, with the source at
                     16.85, 27 and 70 C
T pad at 70 C        F = 1 + 3 · 343.15/290
resistor divider     F = 1 + (Ra/Rs + (Rs + Ra)²/(Rs Rb)) · T/290 with Rs = 50,
                     Ra = 25 and Rb = 200 ohm and the output open, at 0, 27 and
                     70 C
unequal two-port     S-parameters within 2e-6 of nodal analysis in both port
                     orders, S11 and S22 swapped between them, worst S11 at
                     2.45 GHz in one order and at 2.35 GHz in the other
off-grid band edges  worst reflection interpolated at the band edge, for a
                     rising and a falling reflection
worked example       the command line prints the five figures, equal to the
                     library's
==================== ==============================================================

The tests also feed the reader broken inputs and expect it to stop: a missing
or empty file, a Touchstone file cut inside a line or at a line end, one that
stops short of 10 GHz, one with a gap across the S11 band, a sweep too coarse
for K, a word, a NaN, a missing or an extra column in a data line, a reference
impedance of 75 ohm, falling frequencies, a noise file cut short, holding only
its header, with a wrong header, a garbled number, a NaN or no point at
2.4 GHz, swapped noise files, the same file given twice, a wrong temperature, a
wrong source resistance, and noise files from two different circuits.

The T pad is held at 290 K with ``dtemp`` and not with an instance ``temp``.
ngspice-45 computes the noise of a resistor with an instance ``temp`` 27 K
above that temperature, while its resistance follows ``temp`` correctly.
