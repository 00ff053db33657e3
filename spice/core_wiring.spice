* core_wiring: estimated loads of the wiring outside the drawn core

* RFIN runs to the pad and RFOUT to the next stage
.subckt core_wiring VSS RFIN RFOUT
cwire_rfin RFIN VSS 10f
cwire_rfout RFOUT VSS 10f
.ends
