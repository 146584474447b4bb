* ook: pattern 1 0 1 1 0 1 at 10 MHz through data and the sequencer, on the 4.0 GHz code of this
* corner, with the fourth trig arriving as a re-arm ends
.param code=32 start=1 stop=3
.include benches/fixture_cosim.sp

* STIMULUS
* The first clock edge at 5 ns sees sleep low, READY begins at 110.8 ns, and the re-arm after 14 idle
* clocks holds prebias from 481.2 to 587.0 ns, where the fourth trig arrives, a one. trig rises every
* 100 ns from 287.2 ns, and data changes 50 ns ahead of the trig edge that it gates.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 13.1275n 26.455n)
vrst_n rst_n_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
vsleep sleep_src 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
vdata data_src 0 pwl(0 {vdd} 337.2n {vdd} 337.3n 0 437.2n 0 437.3n {vdd} 637.2n {vdd} 637.3n 0 737.2n 0
+ 737.3n {vdd})
vtrig trig_src 0 pulse(0 {vdd} 287.2n 100p 100p 50n 100n)
.ic v(out)=0

.control
set targets = ( 4.0e9 )
set search_start = ( 6 5 33 53 51 )
.endc
.include benches/code_start.sp
.control

* PATTERN ON THE CORNER'S CODE
* Icarus cannot start a second transient in one process, so the code comes from search_start and the
* run checks it afterwards. The run ends 2 ns after the last pulse.
save v(load) v(trig) v(tx_en) v(prebias) v(xdut.env0) v(xdut.env3) v(xdut.pa)
set wr_singlescale
set wr_vecnames
let code = $search_code
.include benches/code_pins.sp
let carrier = 1.05 / $targets
.include benches/pulse_length.sp
let ook_stop = pulse_end + 500e-9 + 2e-9
set ook_stop = "$&ook_stop"
tran 5n $ook_stop
wrdata ook.txt v(load) v(trig) v(tx_en) v(prebias) v(xdut.env0) v(xdut.env3)
.endc
.include benches/code_check.sp
.end
