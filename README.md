# emelna

emelna is a self-calibrating sub-threshold low-noise amplifier for the 2.4 GHz IEEE 802.15.4 receiver of a low-power radio SoC, built in SKY130, with a band setting (the BAND strap) for the sub-GHz bands of IEEE 802.15.4 from 863 to 928 MHz at half the power. One inductively degenerated cascode stage amplifies. A 1:8 replica of the stage sets its bias, and a successive-approximation search trims the replica's current with a 5-bit DAC until the replica's load drop equals a PTAT target. In weak inversion gm·R_D = I·R_D/(n·U_T), so a load drop that is proportional to absolute temperature holds the gain against resistor spread, threshold and temperature. With TRACK high, a check every 16 clock periods then keeps the code on the target as the die's temperature moves, by shifting only the drop that the comparator sees.

```
 antenna 50 ohm -- Lg -- RFIN -- C_dc --+-- G    VDD -- R_D2 -- DX -- R_D1 --+-- RFOUT -- 150 fF
                                        |       (MBY, gate BAND, across R_D2)
 (Lg and Ls off-core, Q of 15)          |                                  M2 (gate V_C)
                                      R_iso                                |
                                        |                      G -------- M1 (8 units)
             V_B -- R_f --+-------------+                                  |
                         C_f                                              RFS -- Ls -- VSS

 IREF -- bias_dac --+-- I_DAC -- M2B / M_b (cascoded diode) -- V_B -- M1R -- M2R (gate V_C) -- D_rep -- R_rep1 -- R_rep2 -- VDD
   CODE, HALF, BAND +                                                            (8 R_D1, 8 R_D2, MBYR across R_rep2)
                    +-- I_C ---- M2C on R_C ------------------ V_C -- gates of M2, M2R and M2B

 GREF (the DAC's reference) -- track_probe (PROBE_LOW, PROBE_HIGH) -- D_rep

 VTGT --+
 D_rep -+-- strongarm (STROBE) -- CMP -- emelna_sar (CLK, EN, PD, TRACK) -- CODE[4:0], DONE, HALF, STROBE, PROBE_LOW, PROBE_HIGH
```

The core (amplifier, replica and DAC), the comparator, the bias filter and the tracking probes are drawn in Magic, each passes both DRC decks and netgen LVS in a configuration of its own with one row on the block alone, and every row below is simulated on their extractions. The search logic is placed and routed by the kit's stock OpenROAD flow, and the whole IP is joined into one macro, emelna_macro, with a LEF written by Magic from its layout; `signoff/emelna_macro.toml` checks its DRC, LVS and LEF and runs one search of the whole extracted macro with the logic as transistors ([doc/macro.rst](doc/macro.rst)). A Verilog-A model of the calibrated amplifier takes its parameters from block simulations of the extracted core. Every configuration in `signoff/` ends SIGNOFF PASS, with every row of the 2.4 GHz setting, of tracking and of the sub-GHz setting met. `signoff/pending` lists what is not done: the 2.4 GHz noise figure at ss_hot is 5.548 dB, short of the 0.5 dB margin under the 6 dB limit that the design review asked for (see [the design failures](doc/failures.rst)).

The user guide for an SoC team is the [datasheet](doc/datasheet.rst).

![Layout of emelna_macro](doc/emelna_macro_layout.png)

## Results

The figures below come from the `signoff run signoff/emelna.toml` of `.ci/run` on a clean clone of the commit that drew the comparator, the bias filter and the probes and joined the macro (584f46b), with lna_core, the comparator, the bias filter and the tracking probes simulated from their extracted layouts (capacitance only) and the wiring between them taken from the macro's extraction. The extraction cannot show gate and wiring resistance, so an estimate of 4.6 ohm, taken from the drawing, sits in series at RFIN in every bench that judges gain, noise or S11 (see [the layout notes](doc/layout.rst)). The 2.4 GHz board (BAND low) has Lg 7.7 nH and Ls 1.9 nH, each with a Q of 15 at 2.4 GHz, and the sub-GHz board (BAND high) Lg 58 nH and Ls 0.3 nH, each with a Q of 15 at 900 MHz. IREF is sunk by a kit NMOS mirror in every bench. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 70 C) and ff_hot (1.32 V, 70 C), with 8 fixed-seed mismatch samples where a row asks for them.

| Row of the specification | Limit | Worst figure | Where |
|---|---|---|---|
| Calibrated gain at the typical corner (function_tt) | at least 10 dB | 12.65 dB | tt |
| Calibrated gain, every corner and sample (function) | at least 10 dB | 12.01 dB | ss_hot, sample 4 |
| Calibrated gain at 1.08 V (gain) | at least 10 dB | 12.33 dB | ff_hot at 1.08 V, sample 4 |
| Calibrated gain spread over 48 runs | at most 2.5 dB | 1.21 dB | 12.01 to 13.23 dB |
| Uncalibrated gain spread, printed beside it | none | 3.52 dB | 11.53 to 15.05 dB |
| Code final after enable (cal_time) | at most 10 us | 7.90 us | every run |
| Replica drop against its target (drop_error) | at most 15 mV | 3.44 mV | ss_cold, sample 5 |
| Noise figure at 2.4 GHz (nf) | at most 6 dB | 5.55 dB | ss_hot |
| S11 from 2.35 to 2.45 GHz, real load on the output (s11) | at most -7 dB | -21.81 dB | ss_cold |
| Rollett K from 0.1 to 10 GHz (stability_k) | above 1 | 6.31 | ff_hot |
| abs(delta) from 0.1 to 10 GHz (stability_delta) | below 1 | 0.78 | ss_hot |
| Supply power (power) | at most 1.0 mW | 0.932 mW | tt |
| IIP3 of the model, per tone from the 50 ohm source (iip3, stretch) | at least -15 dBm | -14.62 dBm | ss_cold, model |
| Model gain against the extracted transistors (model_gain) | within 1 dB | 0.316 dB | ss_cold, model |
| Code after tracking against a search at the same target (track_code) | at most 1 | 1 | ss_hot |
| Drop against its target after tracking (track_drop_error) | at most 15 mV | 8.29 mV | ss_hot |
| Gain after tracking (track_gain) | at least 10 dB | 11.96 dB | ss_hot |
| Code changes during steady checks (track_hold) | 0 | 0 | every corner |
| Main gate movement during steady checks (track_gate_step) | at most 1 mV | 0.42 mV | ff_hot |
| Calibrated gain at 915 MHz, whole circuit (function_subghz_tt) | at least 10 dB | 20.62 dB | tt, sub-GHz |
| Supply power in the sub-GHz setting (power_subghz) | at most 0.6 mW | 0.462 mW | tt, sub-GHz |
| Gain at 915 MHz after the trim search, every corner and sample (gain_subghz) | at least 10 dB | 20.41 dB | ss_cold, sample 4 |
| Its spread over 32 runs (calibrated_gain_spread_subghz_db) | at most 2.5 dB | 1.20 dB | 20.41 to 21.61 dB |
| Noise figure, the worse of 868 and 915 MHz (nf_subghz) | at most 6 dB | 4.66 dB | ss_hot |
| S11 from 863 to 928 MHz (s11_subghz) | at most -7 dB | -12.25 dB | ff_hot |
| Rollett K and abs(delta), sub-GHz (stability_k_subghz, stability_delta_subghz) | above 1, below 1 | 5.70, 0.83 | ff_hot, ss_hot |
| Model gain at 915 MHz against the transistors (model_gain_subghz) | within 1 dB | 0.911 dB | ff_hot, model |
| Logic bench failures and reset unknowns | 0 | 0 and 0 | Icarus |
| Logic flow: route violations, setup and hold slack | 0, at least 0 ns, at least 0 ns | 0, 78.89 ns, 0.207 ns | slow and fast libraries, 5% derate |

The gain at 915 MHz is about 8 dB above that at 2.4 GHz, because the input loop has a higher Q there and the load's reactance is larger: the search holds gm·R_D in both settings, and the setting then runs at half the power. The 2.4 GHz noise figure at ss_hot, 5.548 dB, keeps 0.45 dB under its limit, where the design review asked for 0.5 dB; the attempts are recorded in the design failures, and the figure stays listed in `signoff/pending`.

Each drawn block has a configuration of its own, from the same CI run, which checks zero errors in KLayout's and Magic's DRC, an LVS match by netgen and one row on the block alone, on its extraction at the four corners ([doc/macro.rst](doc/macro.rst)):

| Configuration | Area | Row on the block alone | Bound | Worst figure |
|---|---|---|---|---|
| `signoff/lna_core.toml` | 18 012 um² | small-signal gain at the reset code (core_gain) | at least 10 dB | 12.59 dB, ff_hot |
| `signoff/strongarm.toml` | 5 881 um² | decision time at 0.1 mV (strongarm_decision) | at most 400 ns | 195.8 ns, ss_cold |
| `signoff/bias_filter.toml` | 2 690 um² | FILT within 1 mV after PD falls (bias_filter_settle) | at most 2.0 us | 1.86 us, ss_hot |
| `signoff/track_probe.toml` | 532 um² | each probe's current in DAC steps (probe_low_block, probe_high_block) | 0.4 to 0.6, 0.8 to 1.2 | 0.436 and 1.019, ff_hot |
| `signoff/emelna_macro.toml` | 59 448 um² (150.5 x 395.0 um) | calibrated gain after one search of the whole extracted macro, the logic as transistors (macro_function_tt) | at least 10 dB | 12.83 dB, tt, code 12 |

The macro's configuration also checks its LEF, written by Magic from the layout. Its one search takes 553 s of ngspice time, so it runs at tt only; the corners are judged by the rows of `signoff/emelna.toml` on the same drawn blocks.

The track bench searches at the target of the far end of the temperature range, holds it for two checks, steps it to the corner's own target and tracks ([doc/tracking.rst](doc/tracking.rst)):

| Corner | Code at the far target | Code after tracking | Code of a search | Gain after tracking | Drop error |
|---|---|---|---|---|---|
| tt | 15 | 12 | 12 | 12.72 dB | 1.29 mV |
| ss_cold | 12 | 8 | 8 | 12.34 dB | 1.42 mV |
| ss_hot | 8 | 11 | 12 | 11.96 dB | 8.29 mV |
| ff_hot | 12 | 17 | 17 | 12.69 dB | 1.89 mV |

The DAC step is 1.6 times as large as before the band setting (a reference of two and a half units for a wider range), so a code left one step off by tracking leaves a larger drop error, 8.29 mV at ss_hot against 4.11 mV before.

The calib bench at tt, which is also what `make calib` prints last:

| Figure | Reset code | After the search |
|---|---|---|
| Code | 16 | 12 |
| Gain at 2.4 GHz | 13.54 dB | 12.65 dB |
| Drop error | | 1.28 mV |
| Time from EN to DONE | | 7.90 us |
| Supply power at 1.2 V | | 0.932 mW |

Each calib run took 48 to 94 s of ngspice time on the extracted blocks, and each track run 215 to 227 s. Over every corner and sample of the run the search ended on codes 6 to 21. The whole of `.ci/run` took 1340 s on 8 cores and 142 minutes of CPU time (the user time of `time .ci/run`); the configurations of the drawn blocks and the macro run on two cores beside `signoff/emelna.toml`, the macro's in 588 s. Clean-clone runs of ac4f4ad and 11fbb5d, after the layout scripts moved to shared drawing procedures with every GDS unchanged, gave the same figure for every row, the last in 1278 s and 139 CPU-minutes.

The project's own rows, from the same run:

| Row | Bound | Worst figure | Where |
|---|---|---|---|
| Drop error at 100 ohm and 20 kohm of VTGT source (drop_error_source_range) | at most 15 mV | 1.89 mV | ff_hot, 100 ohm |
| Search started by EN high as PD falls (function_en_at_release, cal_time_en_at_release) | at least 10 dB, at most 10 us | 12.66 dB, 7.90 us | tt |
| Failed output checks of the routed logic as the kit's cell SPICE, one search and one check that steps (logic_gates) | 0 | 0 | ss_cold at 1.08 V and ff_hot at 1.32 V |
| Flip-flops that the TRACK and EN pins reach (logic_track_flops, logic_enable_flops) | exactly 1 | 1 and 1 | routed logic |
| Strobe gate's setup and hold slack (logic_strobe_gate_setup, logic_strobe_gate_hold) | at least 0 ns | 496.8 ns, 0.266 ns | slow and fast libraries, 5% derate |
| Supply current over the last 0.5 us of a 2 us power-down (pd_current, stretch) | at most 1 uA | 0.148 uA | ff_hot, sample 3 |
| Main gate against V_B before each tone (gate_settled, stretch) | at most 1 mV | 0.21 mV | tt, sample 1 |
| Lower and upper tracking probe in DAC steps (probe_low, probe_high, stretch) | 0.4 to 0.6, 0.8 to 1.2 | 0.44 to 0.49, 1.03 to 1.06 | every corner, 1.08 and 1.32 V |
| I(M1R)/I(M_b) at codes 0, 12 and 31 (replica_ratio, stretch) | 0.85 to 1.15 | 0.93 to 1.04 | every corner, 1.08 and 1.32 V |
| Drains of M_b, M1R and M1 (replica_drains, stretch) | within 50 mV | 49.5 mV | ss_hot, 1.08 V |
| DAC carry step (dac_carry, stretch) | 1 +- 0.3 LSB | 0.91 to 1.16 LSB | tt, 8 samples |
| DAC range at code 0 and 31 (dac_range_low, dac_range_high, stretch) | at most 0.6, at least 1.65 | 0.42, 1.71 | tt, 8 samples |
| I(M1)/(8 I(M1R)) (core_match, stretch) | sigma/mean at most 5.9% | 3.1% | tt, 8 samples |
| Comparator offset (strongarm_offset, stretch) | at most 2.3 mV | 1.33 mV | tt, sample 6 |
| Comparator kickback error (strongarm_kickback, stretch) | at most 1 mV | 0.10 mV | ss_cold |
| Comparator decision time (strongarm_decision, stretch) | at most 400 ns | 196 ns | ss_cold |
| Comparator supply current at 1 MHz (strongarm_supply, stretch) | at most 5 uA | 2.22 uA | ff_hot |
| Comparator input-referred noise, estimate from .noise (strongarm_noise, stretch) | at most 0.15 DAC step | 0.027 step | ff_hot |

The model bench compares the Verilog-A model with the extracted transistors at each corner in both settings ([doc/model.rst](doc/model.rst)). From the same run, with the gains after the search at 2.4 GHz (band 0) and at 915 MHz (band 1):

| Band | Corner | Code | Transistors | Model | Difference | IIP3 of the model |
|---|---|---|---|---|---|---|
| 0 | tt | 12 | 12.75 dB | 12.48 dB | 0.265 dB | -12.60 dBm |
| 0 | ss_cold | 8 | 12.36 dB | 12.05 dB | 0.316 dB | -14.62 dBm |
| 0 | ss_hot | 12 | 12.31 dB | 11.99 dB | 0.313 dB | -12.82 dBm |
| 0 | ff_hot | 17 | 12.71 dB | 12.47 dB | 0.237 dB | -10.17 dBm |
| 1 | tt | 11 | 20.76 dB | 21.49 dB | 0.733 dB | -22.18 dBm |
| 1 | ss_cold | 8 | 20.51 dB | 21.11 dB | 0.597 dB | -23.39 dBm |
| 1 | ss_hot | 12 | 20.58 dB | 21.20 dB | 0.613 dB | -21.52 dBm |
| 1 | ff_hot | 16 | 21.05 dB | 21.96 dB | 0.911 dB | -20.52 dBm |

The model now includes RFIN's capacitance to ground (c_in), without which it read 0.91 to 1.19 dB high at 915 MHz on the sub-GHz board; with it, it reads low at 2.4 GHz and high at 915 MHz, and about 9 ohm of the transistors' input loss at 915 MHz is still not in it (design failures).

The search logic is placed and routed by the kit's stock OpenROAD flow ([doc/flow.rst](doc/flow.rst)). From `make flow` on 2 cores with OR_SEED 1, as `make test` builds it for the same signoff run: 140 cells (27 flip-flops) on 1563 um², no route violation, and 78.89 ns of setup slack and 0.207 ns of hold slack over the slow (ss, 1.28 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries with a 5% derate. EN, TRACK and PD are asynchronous and are not timed, and each of EN and TRACK reaches one flip-flop, the first of its synchroniser. The gate that makes STROBE is checked against both edges of CLK, with 496.8 ns of setup slack and 0.266 ns of hold slack at worst. Its power at 1 MHz is 1.29 uW at the slow library and 3.74 uW at the fast one. The flow places every pin where the macro's wiring meets it (flow/io.tcl). The routed netlist also runs as the kit's cell SPICE through one search and one check that steps the code at 1.08 V and 1.32 V (row logic_gates in the same signoff run: 0 failures of 72 checks at each, 27.1 ns from CLK to CODE at ss_cold), because the supply lies below every library of the kit.

Seven planted faults, each a patch that signoff applies to a copy, are caught: filter_resistor_to_ground (R_f's FILT end tied to VSS in the bias filter's schematic and layout alike, caught by function_tt), rrep_unit_short (one unit of the replica's 2.4 GHz resistor string shorted in the layout and the schematic, caught by power), replica_bypass_left_out (the replica's bypass switch MBYR left out of the layout and the schematic, caught by function_tt), done_held_on_fall and check_step_reversed (logic slips, the second swapping the direction of a tracking step, both caught by logic_bench), vc_riser_on_ground (a layout slip, caught by LVS in `signoff/lna_core.toml`) and pair_drain_strap_flipped (the comparator's M2 drains strapped to M1's drain track, a layout slip caught by LVS in `signoff/strongarm.toml`).

Longer records run outside CI from make targets: `make crossings` runs each block's shortest bench at six crossings of process, supply, temperature and passives ([doc/crossings.rst](doc/crossings.rst)), `make crossing-samples` runs calib over 30 samples at the crossing ss 1.08 V 70 C with low resistors, and `make sweep` runs calib over 30 samples at each corner ([doc/sweep.rst](doc/sweep.rst)). Each takes `CORE_LAYOUT=` to simulate the core from its schematic instead. `make crossings` and `make sweep` were recorded on the drawing before the BAND strap, with the core extracted: every crossing met every row, and the sweep's calibrated spread was 1.66 dB against 2.72 dB at the reset code. On the drawing with the BAND strap, `make crossing-samples` ends every search of both band settings on codes 15 to 22, where the earlier DAC ended one sample on code 31, and `make sweep-codes`, the rf bench's trim search over the same 30 samples at the four corners, ends on codes 6 to 21 in both settings ([doc/sweep.rst](doc/sweep.rst)). `make model-temperature` runs the model bench from 0 to 70 C at each process, with the code searched at each temperature, the code held from a search at 27 C and the reset code, and `make model-linearity` sweeps the model's input power for P1dB and IIP3 ([doc/model.rst](doc/model.rst)).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog core and the logic |
| RFIN | in | RF | after the off-core Lg, ahead of C_dc |
| RFS | inout | RF | source of M1, to the off-core Ls and then VSS |
| RFOUT | out | RF | cascode drain, drives the 150 fF next stage |
| IREF | in | 10 µA | drawn out of the pin by the PMOS reference; the pin sits at 0.25 to 0.60 V while the IP runs, and at VSS with PD high |
| VTGT | in | analog | supply-referred PTAT target, VDD − 150 mV·T/300.15 K, from a source resistance of 100 ohm to 20 kohm |
| CLK | in | digital | 1 MHz comparator strobe and search clock |
| EN | in | digital | a rising edge starts one search; EN must stay high until DONE rises, 8 CLK periods after the edge, and low for at least 3 CLK periods between searches |
| TRACK | in | digital | high keeps the code on the target after a search, by a check every 16 CLK periods; CLK must run while TRACK is high and for three periods after it falls |
| PD | in | digital | high turns every branch off and resets the logic to code 10000; it must be high until VDD is valid |
| CODE[4:0] | out | digital | bias code, which also drives the DAC switches |
| DONE | out | digital | high when the code is the result of a finished search, cleared when EN falls |
| HALF | out | digital | turns on the half-LSB cell after a search, held until PD or the next search |

STROBE, PROBE_LOW and PROBE_HIGH run inside the IP, from the logic to the comparator and the probes. The comparator is strobed only in the five trial periods of a search and the two probe periods of a check.

EN already high when PD falls starts one search. EN falling during a search, less than 8 CLK periods after it rose, aborts it: the code returns to 10000 and DONE stays low.

With TRACK and DONE high, a check every 16 CLK periods turns on two probe currents at D_rep in turn, half a DAC step sourced and then one step drawn, so that the comparator sees the drop at the code c and at c + 1.5. The code steps down when both drops exceed the target and up when neither does, and a check that steps is repeated after one idle period (three periods a step). A check never moves V_B, the main gate or the amplifier's current. TRACK passes through a two-stage synchroniser, so a check stops on the third rising CLK edge after TRACK falls, with its probes, and the code then holds where it was or one step away. The comparator's noise, estimated from .noise, is small enough that a held code moves far less than once in 1000 checks. The [logic notes](doc/logic.rst) give every sequence, and the [tracking notes](doc/tracking.rst) the probes and the track bench.

## Using it

The project needs the `signoff` command, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

You need ngspice, xschem, Verilator, Icarus Verilog, Yosys, Magic, netgen, KLayout, OpenVAF, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`). `make` installs the pinned Python packages of `requirements.txt` (numpy, scikit-rf, pytest, cocotb and matplotlib) with `python3 -m pip`.

Build everything (netlists, the d_cosim library and the layout) and run the calibration bench once at the typical corner in the 2.4 GHz setting, from its own configuration `sweeps/quick.toml`. It prints every measure of the run, and then the code, gain, drop error, search time and power before and after the search, and the run folder:

    make calib

Run the tests and then `signoff run` on every configuration in `signoff/`:

    make test

CI runs `.ci/run`, which installs the system packages that it uses, builds from source, runs `make test`, and runs `make calib` beside it so that the main command is exercised too.

Other targets: `make crossing-samples` runs the 30-sample crossing, `make layout` draws the core, the comparator, the bias filter and the probes under `build/layout`, `make macro` joins them with the routed logic into `build/layout/emelna_macro.gds` and its LEF, `make block-wiring` writes the wiring loads between the blocks from the macro's extraction, `make layout-picture` redraws the pictures of the core and the macro, `make model` compiles the Verilog-A model, `make flow` runs the stock flow on the search logic, `make noise-table` groups the output noise at ss_hot by block, `make search-transient` writes the search waveforms of one calib run, `make datasheet-plots` redraws the datasheet's plots and its table of characteristics from the last `make test`, and `make crossings`, `make sweep`, `make core-match-samples`, `make model-temperature` and `make model-linearity` run the long records.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: lna_amp, lna_replica, bias_dac, bias_filter, strongarm, track_probe |
| spice | lna_core, emelna_core, emelna_macro and the wiring outside the core, hand-written above the leaves, and the wiring between the blocks, written by `make block-wiring` |
| layout | Magic scripts of lna_core, the comparator, the bias filter, the probes and the macro with their shared drawing procedures, the script of their pictures and the script of the wiring loads between the blocks |
| rtl | emelna_sar and its d_cosim wrapper |
| model | the Verilog-A model, its calibration equations in Python and its long records |
| flow | the configuration, SDC and scripts that run the kit's stock OpenROAD flow on emelna_sar |
| benches | calib, track, rf, model, the macro's search, the logic's flow and gate-level benches, the block benches and the drawn blocks' own rows, the off-core inductors and input-loop estimate, the IREF sink, the co-simulated search logic with its bridges, the comparator noise estimate, and the summary, noise-table and chatter-rate scripts |
| sweeps | configurations of the crossings and the 30-sample sweep, outside CI, and of the single runs of `make calib` and `make noise-table` |
| emelna_rf | reader of ngspice S-parameters and noise |
| tests | reader and script tests, logic benches, planted faults and test inputs |
| doc | datasheet with its plots and their scripts, design review, design failures, layout and macro notes, model, flow, logic and tracking notes, crossings, sweep and block notes |
