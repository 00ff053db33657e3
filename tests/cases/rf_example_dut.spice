* rf example stand-in for the amplifier
.subckt rf_example_dut ant out vdd
* gate inductor with a Q of 15 at 2.4 GHz
Lg ant lg 8n
Rlg lg gate {2*3.14159265*2.4e9*8n/15}
Cin gate 0 0.5p
Rin gate 0 400

* linear gain stage with its load and the next stage
Gstage out 0 gate 0 40m
Cfeedback gate out 10f
Rd vdd out 500
Cnext out 0 150f
.ends
