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

Every figure comes from the schematic with estimated wire loads. No layout exists yet, so no figure comes from an extracted netlist.

RESULTS_TABLE

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog core and the logic |
| RFIN | in | RF | after the off-core Lg, ahead of C_dc |
| RFS | inout | RF | source of M1, to the off-core Ls and then VSS |
| RFOUT | out | RF | cascode drain, drives the 150 fF next stage |
| IREF | in | 10 µA | drawn out of the pin by the PMOS reference, which sits near VDD − 0.65 V |
| VTGT | in | analog | supply-referred PTAT target, VDD − 150 mV·T/300.15 K, from a source resistance of VTGT_RANGE |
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
