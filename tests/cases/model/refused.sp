emelna model with one parameter set to a value under test

.temp 27
.model emelna emelna_lna
vdd vdd 0 1.2
vin rfin 0 dc 0 ac 1
nlna rfin 0 rfout vdd 0 emelna @PARAMETER@
cload rfout 0 150f

.control
set num_threads=1
pre_osdi @OSDI@
op
echo "output = $&v(rfout)"
.endc
.end
