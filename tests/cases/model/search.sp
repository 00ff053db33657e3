emelna model search with its defaults

* The code that the model's search settles on at a temperature and band
.temp @TEMP@
.model emelna emelna_lna
vdd vdd 0 1.2
vin rfin 0 0
nlna rfin 0 rfout vdd 0 emelna band=@BAND@
rload rfout vdd 1meg

.control
set num_threads=1
pre_osdi @OSDI@
op
echo "code = $&@nlna[code_used]"
echo "replica = $&@nlna[i_replica]"
.endc
.end
