emelna_sar routed netlist on the kit's cells, one search and one check

.include ../build/flow/emelna_sar.spice

.param vdd=1.2

* Supply of the logic alone
vdd vdd 0 {vdd}

* Clock, power-down and enable with real edges
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_source clk 200
vpd pd_source 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0)
rpd pd_source pd 1k
ven en_source 0 pwl(0 0 2.1u 0 2.102u {vdd} 32.1u {vdd} 32.102u 0)
ren en_source en 1k

* TRACK rises before DONE, so tracking starts with DONE at 10 us
vtrack track_source 0 pwl(0 0 3.1u 0 3.102u {vdd})
rtrack track_source track 1k

* Comparator decisions 0 1 1 0 1 for bits 4 to 0, taken at 6 to 10 us
* CMP changes 300 ns before each rising edge, as after a falling-edge strobe.
* It is also high at the edges of 4 and 5 us, where no search takes it.
* The first check takes 1 and 1 at 27 and 28 us and steps the code down, and
* its repeat takes 1 and 0 at 30 and 31 us and holds it.
vcmp cmp_source 0 pwl(0 0 3.7u 0 3.702u {vdd} 5.7u {vdd} 5.702u 0 6.7u 0 6.702u {vdd}
+ 8.7u {vdd} 8.702u 0 9.7u 0 9.702u {vdd} 10.7u {vdd} 10.702u 0
+ 26.7u 0 26.702u {vdd} 30.7u {vdd} 30.702u 0)
rcmp cmp_source cmp 1k

xlogic vdd 0 clk en pd track cmp code4 code3 code2 code1 code0 done half strobe probe_low probe_high emelna_sar

* DAC switch inverters
cload4 code4 0 10f
cload3 code3 0 10f
cload2 code2 0 10f
cload1 code1 0 10f
cload0 code0 0 10f
cload_done done 0 10f
cload_half half 0 10f
cload_strobe strobe 0 10f
cload_low probe_low 0 10f
cload_high probe_high 0 10f

* Tighten the truncation error to avoid a false race in the flip-flops.
* With the default trtol, one ff_hot run let a slave latch take the master's
* new value on a falling clock edge, which finer steps do not show.
.options method=gear trtol=1 klu

.control
set num_threads=1
save vdd clk en pd track cmp code4 code3 code2 code1 code0 done half strobe probe_low probe_high vdd#branch
tran 5n 35.6u

* Rising CLK edge at 6 us to CODE[3], the first bit that the search sets
meas tran supply find v(vdd) at=1u
let threshold = supply/2
meas tran clock_to_code trig v(clk) val=$&threshold rise=7 targ v(code3) val=$&threshold rise=1
let clock_to_code_ns = 1e9*clock_to_code

* Mean supply current with the clock alone and during the search
meas tran idle_current avg i(vdd) from=1u to=2u
meas tran search_current avg i(vdd) from=6u to=10u
let supply_idle_ua = -1e6*idle_current
let supply_search_ua = -1e6*search_current

* Write the levels that the check reads
set wr_singlescale
set wr_vecnames
wrdata logic_gates.txt v(vdd) v(clk) v(en) v(pd) v(track) v(cmp) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(half) v(strobe) v(probe_low) v(probe_high)

echo "clock_to_code_ns = $&clock_to_code_ns"
echo "supply_idle_ua = $&supply_idle_ua"
echo "supply_search_ua = $&supply_search_ua"
rusage trantime
.endc
.end
