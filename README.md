# emelna

emelna is a self-calibrating sub-threshold low-noise amplifier for the 2.4 GHz IEEE 802.15.4 receiver of a low-power radio SoC, built in SKY130. One inductively degenerated cascode stage amplifies. A 1:8 replica of the stage sets its bias, and a successive-approximation search trims the replica's current with a 5-bit DAC until the replica's load drop equals a PTAT target. In weak inversion gm·R_D = I·R_D/(n·U_T), so a load drop that is proportional to absolute temperature holds the gain against resistor spread, threshold and temperature.

```
 antenna 50 ohm -- Lg -- RFIN -- C_dc --+-- G                 VDD -- R_D --+-- RFOUT -- 150 fF
 (Lg and Ls off-core, Q of 15)          |                                  M2 (gate V_C)
                                      R_iso                                |
                                        |                      G -------- M1 (8 units)
             V_B -- R_f --+-------------+                                  |
                         C_f                                              RFS -- Ls -- VSS

 IREF -- bias_dac --+-- I_DAC -- M2B / M_b (cascoded diode) -- V_B -- M1R -- M2R (gate V_C) -- D_rep -- R_rep (8 R_D) -- VDD
   CODE, HALF ------+
                    +-- I_C ---- M2C on R_C ------------------ V_C -- gates of M2, M2R and M2B

 VTGT --+
 D_rep -+-- strongarm (CLK) -- CMP -- emelna_sar (CLK, EN, PD) -- CODE[4:0], DONE, HALF
```

This is a first cut. Every block is drawn on kit transistors and the whole chain calibrates and amplifies at the typical corner. The corners, mismatch, the layout of the core, the Verilog-A model and the logic flow are the next steps, and everything that is not met or not built yet stands in `signoff/pending`.

## Results

No layout exists yet, so no figure comes from an extracted netlist.

The figures below come from `signoff run signoff/emelna.toml`, run whole on a clean clone as CI runs it, on the schematic with estimated wire loads. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 70 C) and ff_hot (1.32 V, 70 C), with 8 fixed-seed mismatch samples where a row asks for them.

| Row of the specification | Limit | Worst figure | Where |
|---|---|---|---|
| Calibrated gain at the typical corner (function_tt) | at least 10 dB | 14.19 dB | tt |
| Calibrated gain, every corner and sample (function) | at least 10 dB | 13.44 dB | ss_hot, sample 7 |
| Calibrated gain at 1.08 V (gain) | at least 10 dB | 13.47 dB | ff_hot at 1.08 V, sample 4 |
| Calibrated gain spread over 48 runs | at most 2.5 dB | 1.18 dB | 13.44 to 14.62 dB |
| Uncalibrated gain spread, printed beside it | none | 3.64 dB | 12.44 to 16.08 dB |
| Code final after enable (cal_time) | at most 10 us | 7.90 us | every run |
| Replica drop against its target (drop_error) | at most 15 mV | 3.46 mV | ss_hot, sample 5 |
| Noise figure at 2.4 GHz (nf) | at most 6 dB | 5.06 dB | ss_hot |
| S11 from 2.35 to 2.45 GHz, real load on the output (s11) | at most -7 dB | -13.74 dB | ff_hot |
| Rollett K from 0.1 to 10 GHz (stability_k) | above 1 | 6.01 | ff_hot |
| abs(delta) from 0.1 to 10 GHz (stability_delta) | below 1 | 0.78 | ss_hot |
| Supply power (power) | at most 1.0 mW | 0.822 mW | tt |
| IIP3 of the model (stretch) | at least -15 dBm | not built yet | |
| Model against the extracted gain (model_gain) | within 1 dB | not built yet | |
| Logic bench failures and reset unknowns | 0 | 0 and 0 | Icarus |
| Logic flow: route, setup and hold | none, 0 ns, 0 ns | not built yet | |

The calib bench at tt, which is also what `make calib` prints first:

| Figure | Reset code | After the search |
|---|---|---|
| Code | 16 | 13 |
| Gain at 2.4 GHz | 14.65 dB | 14.19 dB |
| Drop error | | 0.74 mV |
| Time from EN to DONE | | 7.90 us |
| Supply power at 1.2 V | | 0.822 mW |

Each calib run took at most 31.6 s of ngspice CPU time. Over every corner and sample the search ended on codes 5 to 25.

The project's own rows, from the same run:

| Row | Bound | Worst figure | Where |
|---|---|---|---|
| Drop error at 100 ohm and 20 kohm of VTGT source (drop_error_source_range) | at most 15 mV | 3.47 mV | ss_cold, 20 kohm |
| Search started by EN high as PD falls (function_en_at_release, cal_time_en_at_release) | at least 10 dB, at most 10 us | 14.19 dB, 7.90 us | tt |
| Main gate against V_B before each tone (gate_settled, stretch) | at most 1 mV | 0.10 mV | ss_cold, sample 1 |
| I(M1R)/I(M_b) at codes 0, 12 and 31 (replica_ratio, stretch) | 0.85 to 1.15 | 0.94 to 1.05 | every corner, 1.08 and 1.32 V |
| Drains of M_b, M1R and M1 (replica_drains, stretch) | within 50 mV | 44 mV | ss_hot, 1.08 V |
| DAC carry step (dac_carry, stretch) | 1 +- 0.3 LSB | 1.22 LSB | tt, sample 4 |
| DAC range at code 0 and 31 (dac_range_low, dac_range_high, stretch) | at most 0.6, at least 1.65 | 0.647 and 1.43, missed | tt, samples 7 and 6 |
| I(M1)/(8 I(M1R)) (core_match, stretch) | sigma/mean at most 5.9% | 4.8% | tt, 8 samples |
| Comparator offset (strongarm_offset, stretch) | at most 2.3 mV | 0.68 mV | tt, sample 6 |
| Comparator kickback error (strongarm_kickback, stretch) | at most 1 mV | 0.10 mV | ss_cold |
| Comparator decision time (strongarm_decision, stretch) | at most 400 ns | 151 ns | ss_cold |
| Comparator supply current at 1 MHz (strongarm_supply, stretch) | at most 5 uA | 1.94 uA | ff_hot |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog core and the logic |
| RFIN | in | RF | after the off-core Lg, ahead of C_dc |
| RFS | inout | RF | source of M1, to the off-core Ls and then VSS |
| RFOUT | out | RF | cascode drain, drives the 150 fF next stage |
| IREF | in | 10 µA | drawn out of the pin by the PMOS reference |
| VTGT | in | analog | supply-referred PTAT target, VDD − 150 mV·T/300.15 K, from a source resistance of 100 ohm to 20 kohm |
| CLK | in | digital | 1 MHz comparator strobe and search clock |
| EN | in | digital | a rising edge starts one search; EN must stay low for at least 3 CLK periods between searches |
| PD | in | digital | high turns every branch off and resets the logic to code 10000 |
| CODE[4:0] | out | digital | bias code, which also drives the DAC switches |
| DONE | out | digital | high when the code is the result of a finished search, cleared when EN falls |
| HALF | out | digital | turns on the half-LSB cell after a search, held until PD or the next search |

EN already high when PD falls starts one search. EN falling during a search loads code 10000 and leaves DONE low.

## Using it

The project needs the `signoff` command, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Build everything and run the calibration bench at the typical corner, which prints the gain before and after the search, the final code, the drop error, the search time and the power:

    make calib

Run the tests and then `signoff run` on every configuration in `signoff/`:

    make test

CI runs `.ci/run`, which installs what it uses, builds from source and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: lna_amp, lna_replica, bias_dac, bias_filter, strongarm |
| spice | lna_core and emelna_core, hand-written above the leaves |
| rtl | emelna_sar and its d_cosim wrapper |
| benches | calib, rf and the block benches, and the off-core inductors |
| emelna_rf | reader of ngspice S-parameters and noise |
| tests | reader tests, logic benches, planted faults and test inputs |
| doc | design review, design failures and block notes |
