emelna model gain at a stated transconductance and load

* 8 x 65 uA at n = 1.5 and 27 C give gm = 13.40 mS into 250 ohm and 150 fF.
* In the sub-GHz setting the DAC scale of 0.5 halves the current into 500 ohm.
* C_dc is large and the gate capacitances are negligible, so the gate follows RFIN.
.temp 27
.model emelna emelna_lna
vdd vdd 0 1.2
vin rfin 0 dc 0 ac 1
nlna rfin 0 rfout vdd 0 emelna code=10 mirror=1 i_base=40u i_lsb=2.5u ratio=8 n=1.5 i0=1n
+ r_bias=10k c_dc=1u c_gs=1e-21 c_gd=0 c_dm=0 r_d=250 c_out=0 g_out=0
+ band=@BAND@ r_d_subghz=500 dac_subghz=0.5
cload rfout 0 150f

.control
set num_threads=1
pre_osdi @OSDI@
op
echo "gm = $&@nlna[gm]"
echo "bias = $&@nlna[v_bias]"
echo "output = $&v(rfout)"
ac lin 1 @FREQUENCY@ @FREQUENCY@
let gain_db = 20*log10(abs(v(rfout)))
echo "gain_db = $&gain_db"
.endc
.end
