* lna_core: amplifier, replica and bias DAC

.subckt lna_core VDD VSS RFIN RFS RFOUT IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF VB DREP FILT
xamp VDD VSS RFIN RFS RFOUT VC FILT lna_amp
xreplica VDD VSS VB VC DREP lna_replica
xdac VDD VSS IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF VB VC bias_dac

* Estimated wire loads, dropped once the core is extracted
cwire_rfin RFIN VSS 15f
cwire_rfout RFOUT VSS 20f
cwire_vb VB VSS 20f
cwire_vc VC VSS 10f
cwire_drep DREP VSS 15f
.ends
