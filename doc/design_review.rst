Design review
=============

The architecture was reviewed before any circuit was drawn, and a second set of
cases was raised later from the same documents. No simulator was used for
either review. Each finding below names the run or test that covers it and
what that run has shown so far. Figures are from ``signoff run signoff/emelna.toml``
with lna_core simulated from its extracted layout and the bias filter and
comparator from their schematics with estimated wire loads, unless a line says
otherwise. A finding whose run needs a later part stays open until that run
exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - With the cascode gates at VDD, M1R runs near 0.8 V of drain voltage and
       M_b near 0.4 V, and drain-induced barrier lowering doubles
       I(M1R)/I(M_b).
     - serious
     - Every M1-type device sits under a copy of M2R or M2 whose gate is V_C.
       M_b is cascoded too, because a V_C stack of two diodes left no
       headroom (see the design failures).
     - replica_dc bench at every corner, 1.08 V and 1.32 V (rows
       replica_ratio and replica_drains). Met: ratio 0.94 to 1.03, drains
       within 43 mV.
   * - R2
     - Lg drawn between C_dc and the gate gives the gate a DC path to the
       antenna and turns M1 off.
     - serious
     - Antenna, Lg, RFIN, C_dc, gate, with R_iso on the gate side.
     - calib prints the gate offset from V_B before each tone (row
       gate_settled, every corner and sample). Met, 0.14 mV at worst.
   * - R3
     - Kickback differs between D_rep and VTGT.
     - serious
     - Equal MIM capacitors C_k of 2.3 pF on both comparator inputs, behind
       PMOS sampling switches that open while the latch decides, so the
       input pair draws its charge from C_k alone. The VTGT source may lie
       between 100 ohm and 20 kohm.
     - strongarm_kickback bench at both ends of the VTGT source range, every
       corner (row strongarm_kickback), and calib's drop error at both ends
       (row drop_error_source_range). See the README results.
   * - R4
     - DNL at the DAC's MSB carry reaches 0.6 LSB.
     - serious
     - Unit sigma near 1.5%, every carry within 1 +- 0.3 LSB.
     - dac_steps bench, 8 samples at tt (rows dac_carry and dac_dnl). Met:
       carries 0.87 to 1.07 LSB, DNL at most 0.13 LSB.
   * - R5
     - The gain-spread budget added corner terms by root-sum-square.
     - serious
     - Corner terms added linearly, random terms at 2 sigma, a half-LSB cell
       turned on after the search.
     - calib over every corner and 8 samples, goal
       calibrated_gain_spread_db. Met: 1.67 dB, against 3.00 dB
       uncalibrated. The 30-sample sweep is in the sweep notes.
   * - R6
     - A slow bias filter cannot settle twice in one calib run.
     - serious
     - tau_f near 0.26 us with C_dc counted (see the design failures), PD
       for 0.5 us, EN at 3.1 us, tones 100 ns or more from any clock edge.
       Since T1, PD is held for 2 us and every time is 1.5 us later.
     - calib gate offsets, as for R2.
   * - R7
     - The spread goal left out the 1.08 V runs.
     - serious
     - The locked goals take every run.
     - signoff run itself.
   * - R8
     - An 8 um2 unit gives 5.7% of current mismatch between M1R and M1.
     - serious
     - Units of 7.2 um2, chosen for gain (see the design failures), with the
       true mismatch carried into the spread.
     - core_match bench, 8 samples at tt (rows core_match and
       core_match_band). Band met (0.90 to 1.07), but sigma/mean is 6.8%
       over 8 samples, above the 5.9% of the stretch row core_match, which
       is listed as missed.
   * - R9
     - An lvt comparator pair of 10 um2 has 2.4 mV of offset sigma.
     - serious
     - nfet_01v8 pair of 120 um2 per side, held in weak inversion.
     - strongarm_offset bench, 8 samples at tt (row strongarm_offset). See
       the README results.
   * - R10
     - The DAC range had no margin for M_b to M1R mismatch.
     - serious
     - Replica current 0.59 to 1.74 of nominal, LSB 3.7%.
     - calib prints final_code: 6 to 26 over every corner and sample, so
       every search ended at least five codes from an end. The dac_steps
       row dac_range_high is missed (stretch, 1.44 of the nominal 75 uA at
       worst over 8 samples), because the M_b to M1R mismatch alone spreads
       the replica current by about 9%. Open.
   * - R11
     - CI time was budgeted on the schematic only.
     - serious
     - Each calib run under 40 s of CPU, faults on short rows.
     - .ci/run prints the time of each part. Each calib run takes about
       89 s of ngspice time on the extracted core, above the 40 s planned
       (see the design failures). The whole CI took 725 s on a clean clone
       on 8 cores.
   * - R12
     - Power averaged over the search was 3% high.
     - minor
     - One whole clock period after the search and the filter settle.
     - calib power_mw, 13 to 14 us.
   * - R13
     - A signed drop error is mostly negative and fails a lone maximum.
     - minor
     - \|V(VTGT) - V(D_rep)\| at EN + 10 us.
     - calib drop_error_mv.
   * - R14
     - EN falling mid-search would need a shadow register to keep a code.
     - minor
     - EN falling mid-search loads the reset code and leaves DONE low.
     - logic bench, test of an aborted search (logic_bench row).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - Kickback makes the drop error depend on an unstated VTGT source
       resistance.
     - serious
     - Sampling switches in front of C_k take the pair's charge off the
       pins. The allowed VTGT source resistance, 100 ohm to 20 kohm, is
       stated in the README port table.
     - Fixed. strongarm_kickback at both ends and every corner, and calib's
       drop error at both ends at every corner (row
       drop_error_source_range).
   * - 2
     - DONE stays high from an earlier search while a new search is
       synchronised.
     - serious
     - DONE clears when the synchronised EN falls. The half-LSB cell has its
       own register (HALF). EN must stay low for 3 CLK periods.
     - Fixed. Logic bench, second-search test. The planted fault
       done_held_on_fall is caught by it.
   * - 3
     - It was undefined whether EN already high at the release of PD starts a
       search.
     - serious
     - It does. The synchroniser and edge register reset to 0.
     - Fixed. Logic bench, test of EN high at the release of PD, and one
       calib run with EN high before PD falls (rows function_en_at_release
       and cal_time_en_at_release).
   * - 4
     - S11 judged with 50 ohm on port 2 misses the effect of the real load.
     - minor
     - S11 is judged with port 2 open and the 150 fF load inside the two-port,
       as S11 + S12 S21 / (1 - S22). The 50 ohm figure is printed beside it.
     - Fixed. rf bench, s11_db and s11_50ohm_db. The reader tests check
       both against a nodal analysis.

Review of the first cut
-----------------------

The first cut was reviewed before its core was drawn, by reading its
netlists, benches and logs, with short rf runs at ss_hot with added gate
resistance and capacitance.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - F1
     - The noise figure has no margin for the layout's gate resistance and
       capacitance, which the kit's models and a capacitance-only extraction
       do not show.
     - serious
     - M1 fingers of 4 um with gate contacts at both ends and metal straps.
       The input-loop resistance, 4.4 ohm as drawn, is estimated in the
       layout notes and carried into rf and calib in series at RFIN. Lg
       chosen again, and R_D lowered to 250 ohm when the margin fell short
       (see the design failures).
     - rf on the extracted core at every corner (row nf): 5.68 dB at worst
       (ss_hot), a margin of 0.32 dB, with Ls raised to 1.9 nH for the IIP3
       (5.64 dB with Ls of 1.5 nH). The noise contributions at ss_hot are
       in the layout notes. The added capacitance is 70 fF on G and 55 fF on
       DM, above the 30 fF planned.
   * - F2
     - The circuit fault riso_to_ground patched a schematic that no
       simulation reads once the core is extracted.
     - serious
     - The circuit fault filter_resistor_to_ground patches bias_filter, which
       stays a schematic, and a layout fault vc_riser_on_ground patches the
       layout script.
     - signoff's faults item: filter_resistor_to_ground caught by
       function_tt (-20.4 dB), vc_riser_on_ground caught by lvs of
       signoff/lna_core.toml.
   * - F3
     - The logic is timed only with libraries above its supply.
     - serious
     - The stock flow times the slow corner with ss_n40C_1v28 and the fast
       one with ff_n40C_1v95, with a 5% derate, and the routed netlist runs
       as the kit's cell SPICE through one search at ss 1.08 V 0 C and at
       ff 1.32 V 70 C. The gap is stated in the flow notes and the datasheet.
     - Closed. logic_flow (rows logic_route, logic_setup, logic_hold): 0
       violations, 88.8 ns of setup and 0.20 ns of hold slack. logic_gates
       at ss_cold and ff_hot (row logic_gates): 0 failures in 30 checks at
       each, 24 ns from CLK to CODE at ss_cold.
   * - F4
     - S11 is centred below the band, and dropping the core's wire loads
       would also drop the wiring outside the core.
     - minor
     - The wiring outside the core (10 fF on RFIN and RFOUT) stays at the
       emelna_core level and in rf. Lg is 7.7 nH, chosen on the extracted
       core with the Ls of 1.9 nH that the IIP3 needs.
     - rf at every corner (row s11): -23.6 dB at worst (-18.9 dB with Lg
       of 8 nH and Ls of 1.5 nH). S11 at both band
       edges is in the layout notes.
   * - F5
     - drop_error was read while VTGT recovered from the sampling switches.
     - minor
     - Both nodes are read at 12.49 us, 10 ns before the falling CLK edge
       that opens the switches (13.99 us since T1).
     - calib (rows drop_error and drop_error_source_range): 2.73 mV at
       worst, 0.78 to 1.55 mV at 100 ohm and 20 kohm of VTGT source.
   * - F6
     - Benches probed names that the extracted core does not have.
     - minor
     - G, DM, NB and DR1 are named nets of lna_core and labelled in the
       layout. The DAC and replica currents are read through sources at the
       pins IDAC and VREP.
     - gate_settled, replica_dc and core_match run on the extracted core.
   * - F7
     - Eight samples hide the random spread of the calibrated gain.
     - minor
     - The M1 array is drawn with M1R and M_b in a cross-coupled quad at its
       centre, and a 30-sample sweep runs outside CI.
     - make sweep, recorded in the sweep notes.
   * - F8
     - An EN pulse shorter than the search aborts it.
     - minor
     - The README states that EN must stay high until DONE rises, 8 CLK
       periods after EN.
     - The logic bench's abort test (row logic_bench).

Review of the signed-off design
-------------------------------

The design that ended SIGNOFF PASS on both configurations was reviewed for what
its rows cannot see, by reading its netlists, benches, logic and logs, with an
Icarus run of the logic from a random state and short calib runs on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - G1
     - PD was the logic's only reset. From a random power-up state, two CLK
       edges raised DONE and HALF with CODE 00011 and no search.
     - serious
     - A register ``searching`` is set only by a synchronised rising edge of
       EN, and DONE and HALF rise only at the end of such a search. The
       datasheet and the logic notes require PD high until VDD is valid.
     - logic_bench case power_on_states (random states in every register,
       then a PD pulse): DONE never rose without a search. Row logic_bench:
       0 failures in 10 083 checks of 16 tests.
   * - G2
     - The comparator was strobed every period while the amplifier received,
       and each strobe kicked D_rep, VTGT and RFOUT.
     - minor
     - The logic gates the strobe (``STROBE = CLK | ~strobe_enable``, the
       enable from a flip-flop that changes only while CLK is high) to the
       five trial periods of a search and the two probe periods of a check.
     - calib with CLK running after DONE: VTGT and RFOUT did not move
       (figures vtgt_quiet_mv and rfout_quiet_uv, from 12.6 to 14.1 us): VTGT
       0 mV at every corner, RFOUT 0 to 8.8 uV peak to peak. logic_bench
       case strobe_gating: 5 falling edges a search, 2 a check, none outside
       a CLK edge.
   * - G3
     - When PD falls, V_C rises after the DAC and the supply current
       overshoots.
     - minor
     - None in the circuit. The datasheet states the inrush.
     - calib (figures inrush_peak_ma and inrush_time_us), extracted blocks,
       clean-clone CI run of commit d9e5046: without mismatch 2.32 mA peak
       at tt, 0.97 mA at ss_hot and 2.82 mA at ff_hot, within 10% of the
       settled current after 1.25 us at tt and 1.08 us at ff_hot, never 10%
       above it at ss_hot; at most 2.86 mA and 1.10 us over the samples. No
       overshoot at ss_cold.
   * - G4
     - The benches' ideal 10 uA sink pulled IREF below VSS during PD.
     - minor
     - Every bench sinks IREF through a kit NMOS mirror
       (benches/iref_sink.spice), which cannot pull the pin below VSS.
     - calib (own stretch row pd_current and figure iref_pd_v): the IREF pin
       sits at 18 nV in PD at tt. The PD supply current read 7 nA to
       0.27 uA over every corner and sample, a start-up transient that T1
       below corrects. The pin sits at 0.25 to 0.60 V
       while the block runs.

The crossing ss 1.08 V 70 °C with low resistors, which the same review named,
was run again over 30 samples (see the crossing notes, doc/crossings.rst).

Review of the modes plan
------------------------

The plan for temperature tracking and the sub-GHz band was reviewed by reading
the specification, the plan and the as-built records. Findings M2, M6 and M7
are closed with the sub-GHz setting as built, on the extracted lna_core of the
drawing with the BAND strap.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - M1
     - A hold switch between V_B and R_f cannot conduct at the slow corner,
       and probing through V_B without one moves the main gate by about 1 mV.
     - serious
     - The probes shift only the drop that the comparator sees, by DAC-cell
       copies steered into D_rep (track_probe), so V_B, the main gate and
       CODE never move during a check.
     - track (row track_gate_step): 0.11 to 0.28 mV over the four corners
       (ff_hot worst). calib (row gate_settled) as in the results.
   * - M2
     - A switched capacitor at the gate fails the sub-GHz noise row.
     - serious
     - No capacitor at the gate. The sub-GHz setting adds R_D2 and R_rep2
       (R_D and R_rep about 2.3 times their 2.4 GHz values) and halves the
       DAC, and its board of Lg 58 nH and Ls 0.3 nH sets the match.
     - rf with band = 1 at the four corners (``signoff sim
       signoff/emelna.toml rf --corner tt,ss_cold,ss_hot,ff_hot``): nf_subghz
       3.95 to 4.66 dB (ss_hot worst, at most 6), s11_subghz -12.2 dB at worst
       (ff_hot, at most -7), gain_subghz 20.47 to 21.66 dB over 8 samples a
       corner. calib with band = 1 at tt (``signoff sim sweeps/quick.toml
       calib --corner tt --at band=1``): 20.73 dB at 915 MHz and 0.462 mW
       (power_subghz, at most 0.6 mW). Closed.
   * - M3
     - A one-step window toggles on comparator noise.
     - serious
     - The upper probe sees drop(c + 1.5), so the window runs from half a
       step below the operating point to one step above it. A mixed pair of
       results holds the code.
     - logic_bench case noisy_comparator (a comparator that decides at random
       near the edge of the window, with the target on the lower and then the
       upper edge at codes 4, 14 and 25, eight check slots each, seed 2404):
       6 steps in 6 cases, one step each and none back.
   * - M4
     - A clock stopped in a check could leave the gate held.
     - serious
     - The amplifier is never touched by a check. Since T2 below, TRACK
       stops a check through its synchroniser, so with CLK stopped only PD
       turns off a probe, and a probe acts on the replica alone.
     - logic_bench case check_interrupted (PD, EN, TRACK falling and CLK
       stopping in a check): met, CODE held, and with CLK stopped every
       output held until PD.
   * - M5
     - The track bench runs longer than first planned.
     - minor
     - One tone at the end, a 5 ns step cap outside it, and the run's CPU time
       printed.
     - .ci/run prints the time of each part. Each track run took 179 to
       235 s of ngspice time, and the whole of .ci/run 1513 s on 8 cores.
   * - M6
     - BAND static while EN is high conflicts with tracking, which needs DONE.
     - minor
     - BAND is a strap, changed only while PD is high. It reaches only
       lna_core (the bypass switches and the DAC's second reference and I_C
       groups), not the logic, so a search and tracking run as in the
       2.4 GHz setting.
     - calib and rf hold BAND static from the start of each run, and every
       row of the sub-GHz setting is met with it (M2). The ports table of the
       datasheet states the rule. Closed.
   * - M7
     - calib's 10 ns DFT window holds 9.15 cycles at 915 MHz.
     - minor
     - calib and track take their DFT windows as whole cycles of the band's
       frequency, the longest that fits in 10 ns (24 cycles at 2.4 GHz).
     - 2.4 GHz: calib and track read the same window as before (row
       function_tt unchanged by the window). 915 MHz: 9 cycles in 9.84 ns.
       With the output's DC taken out of the sums (see the design failures),
       calib at tt on the schematic read 21.06 and 21.14 dB with 40 ns and
       20 ns tones, against 22.7 and 14.1 dB before. Closed.

Review of tracking as built
---------------------------

Tracking as built was reviewed by reading its logic, netlists, benches and logs,
with short runs of the calib and track decks at ss_cold and ss_hot, one
gate-level run of the routed logic, and an Icarus bench of the logic with a
noisy, offset and PTAT behavioural comparator. The fixes below are covered by
the runs that each line names, from the clean-clone run of ``.ci/run`` given in
the README unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - T1
     - The PD current was a start-up transient. d_cosim drives every output
       low at the operating point, so the comparator started deciding with
       C_k cut off, the first STROBE edge kicked D_rep and GN above VDD, and
       pd_current read their decay (0.22 µA at ss_cold).
     - serious
     - calib and track hold STROBE and CODE4 at their power-down levels until
       the logic drives them, so both start from the state that PD gives.
       calib holds PD for 2 µs and takes the current over its last 0.5 µs.
     - calib (own stretch row pd_current): 0.17 nA at ss_cold, 1.2 to
       1.4 nA at tt, 2.6 to 2.8 nA at ss_hot and 149 to 163 nA at ff_hot,
       over every sample. The ff_hot figure is leakage, 74 nA of it in the
       comparator with its clock high (row strongarm_idle_high).
   * - T2
     - TRACK was an asynchronous clear of the check, which feeds CODE's D
       inputs, so a fall inside the setup window of the edge that ends a check
       that steps could leave CODE at any value with DONE high.
     - serious
     - PD is the only asynchronous clear. TRACK reaches only the first flop of
       its synchroniser, and the check stops on the third rising edge after
       the fall. EN, TRACK and PD are false paths in the SDC.
     - logic_bench cases track_fall_at_step and track_fall_in_check: the code
       holds or moves by exactly one step at every fall point. logic_flow
       (own rows logic_track_flops and logic_enable_flops): TRACK and EN each
       reach one flip-flop, where TRACK reached 10 before the fix.
   * - T3
     - The track bench lowered TRACK on the edge that ends the last check, so
       whether its step was taken was a race.
     - serious
     - TRACK falls at 90.5 µs, half a period before the check slot at 91 µs,
       after tracking has settled. Every reading comes after it.
     - track at every corner: codes, gains and drop errors the same as
       before the fix (rows track_code 0 or 1, track_drop_error at most
       4.11 mV, track_gain at least 12.32 dB, track_hold 0), so the check
       that raced TRACK had held in each earlier run.
   * - T4
     - STROBE fell once more after TRACK had ended a check.
     - minor
     - The strobe enable takes its next value from the same terms as the
       probes, so it clears on the edge that stops the check.
     - logic_bench cases track_fall_at_step and track_fall_in_check: STROBE
       falls at most twice after TRACK falls, only in probe periods, and never
       after the edge that stops the check.
   * - T5
     - Only the order of the clock buffers kept STROBE free of a false edge.
     - minor
     - The SDC puts setup and hold data checks on the gate that drives STROBE,
       against the falling and rising edges of CLK.
     - logic_flow (own rows logic_strobe_gate_setup and
       logic_strobe_gate_hold): setup slack 496.9 ns at the slow
       library and hold slack 0.275 ns at the fast one, the worst of each.
   * - T6
     - No figure gave the comparator's noise, on which the chatter of a held
       code rests.
     - minor
     - The strongarm_noise bench estimates the input-referred noise from
       .noise, and benches/chatter_rate.py turns it into the move rate of a
       held code.
     - strongarm_noise (own stretch row strongarm_noise, at most 0.15 step):
       0.027 to 0.045 step (0.13 to 0.19 mV), ff_hot worst. A held code
       then moves less than once in 10⁹ checks at tt, ss_cold and ss_hot, and
       1.4·10⁻⁵ times in 1000 checks at ff_hot with the target a quarter
       step inside the window, so the check is left as it is.

``make calib`` also failed on a fresh clone, because
``signoff sim`` exits non-zero on the sub-GHz rows that the benches refuse.
``make calib`` and ``make noise-table`` now run from a configuration of their
own (sweeps/quick.toml) with one run each in the 2.4 GHz setting, and ``.ci/run``
runs ``make calib`` beside the tests. The core_match record over 30 samples is
in the block bench notes (doc/block_benches.rst).
