* emelna_core: core, bias filter, comparator and tracking probes

.include lna_core.spice
.include core_wiring.spice

.subckt emelna_core VDD VSS RFIN RFS RFOUT IREF VTGT STROBE PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF BAND CMP PROBE_LOW PROBE_HIGH
xcore VDD VSS RFIN RFS RFOUT IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF BAND VB VB VDD DREP FILT GREF lna_core
xfilter VSS VB FILT PD bias_filter
xcomparator VDD VSS STROBE VTGT DREP CMP strongarm
xprobe VDD VSS GREF PROBE_LOW PROBE_HIGH DREP track_probe

* Estimated wire loads between the blocks
xwiring VSS RFIN RFOUT core_wiring
cwire_filt FILT VSS 10f
cwire_drep DREP VSS 30f
cwire_vtgt VTGT VSS 30f
cwire_cmp CMP VSS 5f
cwire_gref GREF VSS 10f
.ends
