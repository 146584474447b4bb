* ook: pattern 1 0 1 1 0 1 at 10 MHz through data and the sequencer, on the 4.0 GHz code of this
* corner, with the last trig arriving as a re-arm ends
.param code=32 start=1 stop=3
.include benches/fixture_macro.sp

* STIMULUS
* The code search runs on a 250 MHz bench clock, which arms the sequencer by 17 ns. The pattern run
* moves the clock to 37.8 MHz and trig to every 100 ns from 325.3 ns. The first clock edge at 5 ns sees
* sleep low, READY begins at 110.8 ns, and the re-arm after 23 idle clocks holds prebias from 719.3 to
* 825.1 ns, where the last trig arrives. data changes 50 ns ahead of the trig edge that it gates.
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vrst_n rst_n_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
vsleep sleep_src 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
vdata data_src 0 pwl(0 {vdd} 375.3n {vdd} 375.4n 0 475.3n 0 475.4n {vdd} 675.3n {vdd} 675.4n 0 775.3n 0
+ 775.4n {vdd})
vtrig trig_src 0 pulse(0 {vdd} 18n 100p 100p 50n 100n)
.ic v(out)=0

.control
set targets = ( 4.0e9 )
set search_start = ( 8 6 33 54 )
set search_node = xdut.xtx.pa
set search_lead = 20e-9
set search_step = 100e-12
set search_nearest_only = 1
.endc
.include benches/code_search.sp
.control

* PATTERN ON THE CODE FOUND
* The run ends 2 ns after the last pulse.
delete all
save v(load) v(trig) v(xdut.tx_en) v(xdut.prebias) v(xdut.xtx.env0)
set wr_singlescale
set wr_vecnames
let code = $nearest
.include benches/code_pins.sp
let level = @vbench[dc]
alter @vclk[pulse] = [ 0 $&level 5e-9 100e-12 100e-12 13.1275e-9 26.455e-9 ]
alter @vtrig[pulse] = [ 0 $&level 325.3e-9 100e-12 100e-12 50e-9 100e-9 ]
let carrier = (1 + $nearest_misses) / $targets
.include benches/pulse_length.sp
let ook_stop = pulse_end + 500e-9 + 2e-9
set ook_stop = "$&ook_stop"
tran 1n $ook_stop
wrdata ook.txt v(load) v(trig) v(xdut.tx_en) v(xdut.prebias) v(xdut.xtx.env0)
.endc
.end
