* core_wiring: loads of the wiring outside the drawn core

* RFIN runs to the pad and RFOUT to the next stage, each estimated at 10 fF.
* RFOUT also carries the macro's own 32 um stub from the core to the macro's
* east edge, 4.7 fF in the macro's extraction, as make block-wiring prints it.
.subckt core_wiring VSS RFIN RFOUT
cwire_rfin RFIN VSS 10f
cwire_rfout RFOUT VSS 10f
cstub_rfout RFOUT VSS 4.7f
.ends
