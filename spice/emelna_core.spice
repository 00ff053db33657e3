* emelna_core: core, bias filter and comparator

.include lna_core.spice
.include core_wiring.spice

.subckt emelna_core VDD VSS RFIN RFS RFOUT IREF VTGT CLK PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF CMP
xcore VDD VSS RFIN RFS RFOUT IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF VB VB VDD DREP FILT lna_core
xfilter VSS VB FILT PD bias_filter
xcomparator VDD VSS CLK VTGT DREP CMP strongarm

* Estimated wire loads between the blocks
xwiring VSS RFIN RFOUT core_wiring
cwire_filt FILT VSS 10f
cwire_drep DREP VSS 30f
cwire_vtgt VTGT VSS 30f
cwire_cmp CMP VSS 5f
.ends
