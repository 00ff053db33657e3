* Off-core gate and source inductors

* Each inductor has a Q of 15 at 2.4 GHz.
.subckt offcore_inductors ANTENNA RFIN RFS VSS
rlg ANTENNA lg_mid {2*3.14159265*2.4e9*10n/15}
llg lg_mid RFIN 10n
lls RFS ls_mid 1.5n
rls ls_mid VSS {2*3.14159265*2.4e9*1.5n/15}
.ends
