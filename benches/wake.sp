* wake: first pulse after deep power-down against the tenth, 4.5 GHz code, Start = 1
.param code=32 start=1 stop=3
.include benches/fixture_macro.sp

* STIMULUS
* The code search runs on a 250 MHz bench clock, which arms the sequencer by 17 ns. The wake run moves
* the clock to 37.8 MHz and trig to its own times. The coupling capacitor starts discharged.
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vrst_n rst_n_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
vsleep sleep_src 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
vdata data_src 0 {vdd}
vtrig trig_src 0 pulse(0 {vdd} 18n 100p 100p 50n 100n)
.ic v(out)=0

.control
set targets = ( 4.5e9 )
set search_start = ( 1 0 23 50 )
set search_node = xdut.xtx.pa
set search_lead = 20e-9
set search_step = 100e-12
set search_nearest_only = 1
.endc
.include benches/code_search.sp
.control

* WAKE ON THE CODE FOUND
* The first clock edge at 5 ns sees sleep low, prebias is held for four clocks, READY begins at 111 ns
* and trig first rises 10 ns later, then every 100 ns. The run ends 2 ns after the tenth pulse.
delete all
save v(load) v(xdut.xtx.env0) v(xdut.xtx.env3)
set wr_singlescale
set wr_vecnames
let code = $nearest
.include benches/code_pins.sp
let level = @vbench[dc]
alter @vclk[pulse] = [ 0 $&level 5e-9 100e-12 100e-12 13.1275e-9 26.455e-9 ]
alter @vtrig[pulse] = [ 0 $&level 121e-9 100e-12 100e-12 50e-9 100e-9 ]
let carrier = (1 + $nearest_misses) / $targets
.include benches/pulse_length.sp
let wake_stop = pulse_end + 900e-9 + 2e-9
set wake_stop = "$&wake_stop"
tran 1n $wake_stop
wrdata wake.txt v(load) v(xdut.xtx.env0) v(xdut.xtx.env3)
.endc
.end
