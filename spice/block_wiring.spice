* Wiring between the drawn blocks, from the macro's extraction
* Written by layout/block_wiring.py from build/extracted/emelna_macro.spice
* and the blocks' own extractions. Each net's load is the macro's
* capacitance on it less the blocks' own, all taken to VSS.
.subckt block_wiring VSS FILT VB DREP VTGT GREF CMP STROBE PROBE_LOW PROBE_HIGH
cwire_filt FILT VSS 0.8f
cwire_vb VB VSS 44.9f
cwire_drep DREP VSS 11.3f
cwire_vtgt VTGT VSS 2.5f
cwire_gref GREF VSS 52.2f
cwire_cmp CMP VSS 55.8f
cwire_strobe STROBE VSS 37.4f
cwire_probe_low PROBE_LOW VSS 35.1f
cwire_probe_high PROBE_HIGH VSS 33.8f
.ends
