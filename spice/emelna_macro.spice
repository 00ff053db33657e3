* emelna_macro: the whole IP as one block

* The routed search logic comes from the flow's cell netlist, and the drawn
* blocks from their own netlists.
.subckt emelna_macro VDD VSS RFIN RFS RFOUT IREF VTGT CLK EN PD TRACK BAND CODE4 CODE3 CODE2 CODE1 CODE0 DONE
xcore VDD VSS RFIN RFS RFOUT IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF BAND VB VB VDD DREP FILT GREF lna_core
xfilter VSS VB FILT PD bias_filter
xcomparator VDD VSS STROBE VTGT DREP CMP strongarm
xprobe VDD VSS GREF PROBE_LOW PROBE_HIGH DREP track_probe
xlogic VDD VSS CLK EN PD TRACK CMP CODE4 CODE3 CODE2 CODE1 CODE0 DONE HALF STROBE PROBE_LOW PROBE_HIGH emelna_sar
.ends
