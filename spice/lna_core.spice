* lna_core: amplifier, replica and bias DAC

* IDAC and VREP are joined to VB and VDD one level up. They stay apart here so
* that a testbench can read the DAC and replica currents through sources.
* G, DM, NB and DR1 are named here, and labelled in the layout, for probes.
* BAND is a strap: low selects 2.4 GHz, high the sub-GHz setting (R_D and
* R_rep doubled, every DAC current but I_C halved).
.subckt lna_core VDD VSS RFIN RFS RFOUT IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF BAND VB IDAC VREP DREP FILT GREF
xamp VDD VSS RFIN RFS RFOUT VC FILT G DM BAND lna_amp
xreplica VREP VSS VB VC DREP NB DR1 BAND lna_replica
xdac VDD VSS IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF BAND IDAC VC GREF bias_dac
.ends
