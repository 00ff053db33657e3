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

The core (amplifier, replica and DAC) is drawn in Magic, passes both DRC decks and netgen LVS, and every row below is simulated on its extraction. A Verilog-A model of the calibrated amplifier takes its parameters from block simulations of the extracted core, and the search logic is placed and routed by the kit's stock OpenROAD flow. `signoff run signoff/lna_core.toml` and `signoff run signoff/emelna.toml` both end SIGNOFF PASS, with every row of the 2.4 GHz setting, of tracking and of the sub-GHz setting met. `signoff/pending` lists what is not done: the 2.4 GHz noise figure at ss_hot is 5.548 dB, short of the 0.5 dB margin under the 6 dB limit that the design review asked for (see [the design failures](doc/failures.rst)), and the comparator, the bias filter, the tracking probes and the whole macro are not drawn yet.

The user guide for an SoC team is the [datasheet](doc/datasheet.rst).

![Layout of lna_core](doc/lna_core_layout.png)

## Results

The figures below come from the `signoff run signoff/emelna.toml` of `.ci/run` on a clean clone of the commit that built the sub-GHz setting, with lna_core simulated from its extracted layout (capacitance only) and the bias filter, the comparator and the tracking probes from their schematics with estimated wire loads. The extraction cannot show gate and wiring resistance, so an estimate of 4.6 ohm, taken from the drawing, sits in series at RFIN in every bench that judges gain, noise or S11 (see [the layout notes](doc/layout.rst)). The 2.4 GHz board (BAND low) has Lg 7.7 nH and Ls 1.9 nH, each with a Q of 15 at 2.4 GHz, and the sub-GHz board (BAND high) Lg 58 nH and Ls 0.3 nH, each with a Q of 15 at 900 MHz. IREF is sunk by a kit NMOS mirror in every bench. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 70 C) and ff_hot (1.32 V, 70 C), with 8 fixed-seed mismatch samples where a row asks for them.

| Row of the specification | Limit | Worst figure | Where |
|---|---|---|---|
| Calibrated gain at the typical corner (function_tt) | at least 10 dB | 12.72 dB | tt |
| Calibrated gain, every corner and sample (function) | at least 10 dB | 12.09 dB | ss_hot, sample 4 |
| Calibrated gain at 1.08 V (gain) | at least 10 dB | 12.39 dB | ff_hot at 1.08 V, sample 4 |
| Calibrated gain spread over 48 runs | at most 2.5 dB | 1.20 dB | 12.09 to 13.29 dB |
| Uncalibrated gain spread, printed beside it | none | 3.55 dB | 11.59 to 15.14 dB |
| Code final after enable (cal_time) | at most 10 us | 7.90 us | every run |
| Replica drop against its target (drop_error) | at most 15 mV | 4.03 mV | tt, sample 3 |
| Noise figure at 2.4 GHz (nf) | at most 6 dB | 5.55 dB | ss_hot |
| S11 from 2.35 to 2.45 GHz, real load on the output (s11) | at most -7 dB | -21.83 dB | ss_cold |
| Rollett K from 0.1 to 10 GHz (stability_k) | above 1 | 6.31 | ff_hot |
| abs(delta) from 0.1 to 10 GHz (stability_delta) | below 1 | 0.78 | ss_hot |
| Supply power (power) | at most 1.0 mW | 0.932 mW | tt |
| IIP3 of the model, per tone from the 50 ohm source (iip3, stretch) | at least -15 dBm | -14.62 dBm | ss_cold, model |
| Model gain against the extracted transistors (model_gain) | within 1 dB | 0.314 dB | ss_cold, model |
| Code after tracking against a search at the same target (track_code) | at most 1 | 1 | ss_hot |
| Drop against its target after tracking (track_drop_error) | at most 15 mV | 8.29 mV | ss_hot |
| Gain after tracking (track_gain) | at least 10 dB | 12.04 dB | ss_hot |
| Code changes during steady checks (track_hold) | 0 | 0 | every corner |
| Main gate movement during steady checks (track_gate_step) | at most 1 mV | 0.39 mV | ff_hot |
| Calibrated gain at 915 MHz, whole circuit (function_subghz_tt) | at least 10 dB | 20.68 dB | tt, sub-GHz |
| Supply power in the sub-GHz setting (power_subghz) | at most 0.6 mW | 0.462 mW | tt, sub-GHz |
| Gain at 915 MHz after the trim search, every corner and sample (gain_subghz) | at least 10 dB | 20.47 dB | ss_cold, sample 4 |
| Its spread over 32 runs (calibrated_gain_spread_subghz_db) | at most 2.5 dB | 1.19 dB | 20.47 to 21.66 dB |
| Noise figure, the worse of 868 and 915 MHz (nf_subghz) | at most 6 dB | 4.66 dB | ss_hot |
| S11 from 863 to 928 MHz (s11_subghz) | at most -7 dB | -12.23 dB | ff_hot |
| Rollett K and abs(delta), sub-GHz (stability_k_subghz, stability_delta_subghz) | above 1, below 1 | 5.70, 0.83 | ff_hot, ss_hot |
| Model gain at 915 MHz against the transistors (model_gain_subghz) | within 1 dB | 0.915 dB | ff_hot, model |
| Logic bench failures and reset unknowns | 0 | 0 and 0 | Icarus |
| Logic flow: route violations, setup and hold slack | 0, at least 0 ns, at least 0 ns | 0, 78.71 ns, 0.207 ns | slow and fast libraries, 5% derate |

The gain at 915 MHz is about 8 dB above that at 2.4 GHz, because the input loop has a higher Q there and the load's reactance is larger: the search holds gm·R_D in both settings, and the setting then runs at half the power. The 2.4 GHz noise figure at ss_hot, 5.548 dB, keeps 0.45 dB under its limit, where the design review asked for 0.5 dB; the attempts are recorded in the design failures, and the figure stays listed in `signoff/pending`.

`signoff run signoff/lna_core.toml` judges the drawn core alone: zero errors in KLayout's and Magic's DRC, an LVS match by netgen, 18 012 um² of area, a small-signal gain at the reset code (row core_gain, at least 10 dB) of 12.59 dB at worst (ff_hot), and the planted layout fault caught by LVS.

The track bench searches at the target of the far end of the temperature range, holds it for two checks, steps it to the corner's own target and tracks ([doc/tracking.rst](doc/tracking.rst)):

| Corner | Code at the far target | Code after tracking | Code of a search | Gain after tracking | Drop error |
|---|---|---|---|---|---|
| tt | 15 | 12 | 12 | 12.79 dB | 1.29 mV |
| ss_cold | 12 | 8 | 8 | 12.42 dB | 1.43 mV |
| ss_hot | 8 | 11 | 12 | 12.04 dB | 8.29 mV |
| ff_hot | 12 | 17 | 17 | 12.74 dB | 1.89 mV |

The DAC step is 1.6 times as large as before the band setting (a reference of two and a half units for a wider range), so a code left one step off by tracking leaves a larger drop error, 8.29 mV at ss_hot against 4.11 mV before.

The calib bench at tt, which is also what `make calib` prints last:

| Figure | Reset code | After the search |
|---|---|---|
| Code | 16 | 12 |
| Gain at 2.4 GHz | 13.61 dB | 12.72 dB |
| Drop error | | 1.28 mV |
| Time from EN to DONE | | 7.90 us |
| Supply power at 1.2 V | | 0.932 mW |

Each calib run took 41 to 104 s of ngspice time on the extracted core, and each track run 192 to 228 s. Over every corner and sample of the run the search ended on codes 6 to 21. The whole of `.ci/run` took 1391 s on 8 cores and 133 minutes of CPU time (the user time of `time .ci/run`). Two earlier clean-clone runs of this work took 1919 s and 2055 s, over the 30 minutes allowed, before calib's step was capped at 5 ns and its bare carrier computed after the run (design failures).

The project's own rows, from the same run:

| Row | Bound | Worst figure | Where |
|---|---|---|---|
| Drop error at 100 ohm and 20 kohm of VTGT source (drop_error_source_range) | at most 15 mV | 1.89 mV | ff_hot, 100 ohm |
| Search started by EN high as PD falls (function_en_at_release, cal_time_en_at_release) | at least 10 dB, at most 10 us | 12.72 dB, 7.90 us | tt |
| Failed output checks of the routed logic as the kit's cell SPICE, one search and one check that steps (logic_gates) | 0 | 0 | ss_cold at 1.08 V and ff_hot at 1.32 V |
| Flip-flops that the TRACK and EN pins reach (logic_track_flops, logic_enable_flops) | exactly 1 | 1 and 1 | routed logic |
| Strobe gate's setup and hold slack (logic_strobe_gate_setup, logic_strobe_gate_hold) | at least 0 ns | 496.9 ns, 0.275 ns | slow and fast libraries, 5% derate |
| Supply current over the last 0.5 us of a 2 us power-down (pd_current, stretch) | at most 1 uA | 0.149 uA | ff_hot, sample 2 |
| Main gate against V_B before each tone (gate_settled, stretch) | at most 1 mV | 0.20 mV | tt, sample 1 |
| Lower and upper tracking probe in DAC steps (probe_low, probe_high, stretch) | 0.4 to 0.6, 0.8 to 1.2 | 0.43 to 0.48, 1.02 to 1.05 | every corner, 1.08 and 1.32 V |
| I(M1R)/I(M_b) at codes 0, 12 and 31 (replica_ratio, stretch) | 0.85 to 1.15 | 0.93 to 1.04 | every corner, 1.08 and 1.32 V |
| Drains of M_b, M1R and M1 (replica_drains, stretch) | within 50 mV | 49.5 mV | ss_hot, 1.08 V |
| DAC carry step (dac_carry, stretch) | 1 +- 0.3 LSB | 0.91 to 1.16 LSB | tt, 8 samples |
| DAC range at code 0 and 31 (dac_range_low, dac_range_high, stretch) | at most 0.6, at least 1.65 | 0.42, 1.71 | tt, 8 samples |
| I(M1)/(8 I(M1R)) (core_match, stretch) | sigma/mean at most 5.9% | 3.1% | tt, 8 samples |
| Comparator offset (strongarm_offset, stretch) | at most 2.3 mV | 0.68 mV | tt, sample 6 |
| Comparator kickback error (strongarm_kickback, stretch) | at most 1 mV | 0.10 mV | ss_cold |
| Comparator decision time (strongarm_decision, stretch) | at most 400 ns | 151 ns | ss_cold |
| Comparator supply current at 1 MHz (strongarm_supply, stretch) | at most 5 uA | 1.94 uA | ff_hot |
| Comparator input-referred noise, estimate from .noise (strongarm_noise, stretch) | at most 0.15 DAC step | 0.029 step | ff_hot |

The model bench compares the Verilog-A model with the extracted transistors at each corner in both settings ([doc/model.rst](doc/model.rst)). From the same run, with the gains after the search at 2.4 GHz (band 0) and at 915 MHz (band 1):

| Band | Corner | Code | Transistors | Model | Difference | IIP3 of the model |
|---|---|---|---|---|---|---|
| 0 | tt | 12 | 12.81 dB | 12.55 dB | 0.263 dB | -12.60 dBm |
| 0 | ss_cold | 8 | 12.44 dB | 12.13 dB | 0.314 dB | -14.62 dBm |
| 0 | ss_hot | 12 | 12.39 dB | 12.08 dB | 0.311 dB | -12.82 dBm |
| 0 | ff_hot | 17 | 12.76 dB | 12.53 dB | 0.234 dB | -10.17 dBm |
| 1 | tt | 11 | 20.81 dB | 21.55 dB | 0.736 dB | -22.18 dBm |
| 1 | ss_cold | 8 | 20.57 dB | 21.17 dB | 0.601 dB | -23.40 dBm |
| 1 | ss_hot | 12 | 20.65 dB | 21.26 dB | 0.617 dB | -21.52 dBm |
| 1 | ff_hot | 16 | 21.10 dB | 22.01 dB | 0.915 dB | -20.52 dBm |

The model now includes RFIN's capacitance to ground (c_in), without which it read 0.91 to 1.19 dB high at 915 MHz on the sub-GHz board; with it, it reads low at 2.4 GHz and high at 915 MHz, and about 9 ohm of the transistors' input loss at 915 MHz is still not in it (design failures).

The search logic is placed and routed by the kit's stock OpenROAD flow ([doc/flow.rst](doc/flow.rst)). From `make flow` on 2 cores with OR_SEED 1, as `make test` builds it for the same signoff run: 140 cells (27 flip-flops) on 1567 um², no route violation, and 78.71 ns of setup slack and 0.207 ns of hold slack over the slow (ss, 1.28 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries with a 5% derate. EN, TRACK and PD are asynchronous and are not timed, and each of EN and TRACK reaches one flip-flop, the first of its synchroniser. The gate that makes STROBE is checked against both edges of CLK, with 496.9 ns of setup slack and 0.275 ns of hold slack at worst. Its power at 1 MHz is 1.29 uW at the slow library and 3.73 uW at the fast one. The routed netlist also runs as the kit's cell SPICE through one search and one check that steps the code at 1.08 V and 1.32 V (row logic_gates in the same signoff run: 0 failures of 72 checks at each, 27.0 ns from CLK to CODE at ss_cold), because the supply lies below every library of the kit.

Six planted faults, each a patch that signoff applies to a copy, are caught: filter_resistor_to_ground (a circuit slip in the bias filter, caught by function_tt), rrep_unit_short (one unit of the replica's 2.4 GHz resistor string shorted in the layout and the schematic, caught by power), replica_bypass_left_out (the replica's bypass switch MBYR left out of the layout and the schematic, caught by function_tt), done_held_on_fall and check_step_reversed (logic slips, the second swapping the direction of a tracking step, both caught by logic_bench) and vc_riser_on_ground (a layout slip, caught by LVS in `signoff/lna_core.toml`).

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

Other targets: `make crossing-samples` runs the 30-sample crossing, `make layout` draws `build/layout/lna_core.gds`, `make layout-picture` redraws the picture above, `make model` compiles the Verilog-A model, `make flow` runs the stock flow on the search logic, `make noise-table` groups the output noise at ss_hot by block, `make search-transient` writes the search waveforms of one calib run, `make datasheet-plots` redraws the datasheet's plots and its table of characteristics from the last `make test`, and `make crossings`, `make sweep`, `make core-match-samples`, `make model-temperature` and `make model-linearity` run the long records.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: lna_amp, lna_replica, bias_dac, bias_filter, strongarm, track_probe |
| spice | lna_core, emelna_core and the wiring outside the core, hand-written above the leaves |
| layout | Magic scripts of lna_core and the script of its picture |
| rtl | emelna_sar and its d_cosim wrapper |
| model | the Verilog-A model, its calibration equations in Python and its long records |
| flow | the configuration, SDC and scripts that run the kit's stock OpenROAD flow on emelna_sar |
| benches | calib, track, rf, model, the logic's flow and gate-level benches, the block benches, the off-core inductors and input-loop estimate, the IREF sink, the co-simulated search logic with its bridges, the comparator noise estimate, and the summary, noise-table and chatter-rate scripts |
| sweeps | configurations of the crossings and the 30-sample sweep, outside CI, and of the single runs of `make calib` and `make noise-table` |
| emelna_rf | reader of ngspice S-parameters and noise |
| tests | reader and script tests, logic benches, planted faults and test inputs |
| doc | datasheet with its plots and their scripts, design review, design failures, layout, model, flow, logic and tracking notes, crossings, sweep and block notes |
