* emelna_core: core, bias filter, comparator and tracking probes

.include lna_core.spice
.include core_wiring.spice
.include block_wiring.spice

.subckt emelna_core VDD VSS RFIN RFS RFOUT IREF VTGT STROBE PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF BAND CMP PROBE_LOW PROBE_HIGH
xcore VDD VSS RFIN RFS RFOUT IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF BAND VB VB VDD DREP FILT GREF lna_core
xfilter VSS VB FILT PD bias_filter
xcomparator VDD VSS STROBE VTGT DREP CMP strongarm
xprobe VDD VSS GREF PROBE_LOW PROBE_HIGH DREP track_probe

* Wiring outside the macro, and between its blocks as drawn
xwiring VSS RFIN RFOUT core_wiring
xblocks VSS FILT VB DREP VTGT GREF CMP STROBE PROBE_LOW PROBE_HIGH block_wiring
.ends
