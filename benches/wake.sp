* wake: first pulse after deep power-down against the tenth, 4.5 GHz code, Start = 1
.param code=0 start=1 stop=3
.include benches/fixture_cosim.sp

* STIMULUS
* The first clock edge at 5 ns sees sleep low, prebias is held for four clocks, READY begins at
* 110.8 ns and trig first rises 10 ns later, then every 100 ns. The re-arm after 14 idle clocks holds
* prebias from 481.2 to 587.0 ns. The coupling capacitor starts discharged.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 13.1275n 26.455n)
vrst_n rst_n_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
vsleep sleep_src 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
vdata data_src 0 {vdd}
vtrig trig_src 0 pulse(0 {vdd} 121n 100p 100p 50n 100n)
.ic v(out)=0

.control
set targets = ( 4.5e9 )
set search_start = ( 0 0 23 49 45 )
.endc
.include benches/code_start.sp
.control

* WAKE ON THE CORNER'S CODE
* Icarus cannot start a second transient in one process, so the code comes from search_start and the
* run checks it afterwards. The run ends 2 ns after the tenth pulse, and steps of up to 5 ns between
* pulses cut the run by a tenth at ff_m20C_1v98 against 1 ns steps.
save v(load) v(xdut.env0) v(xdut.env3) v(xdut.pa)
set wr_singlescale
set wr_vecnames
let code = $search_code
.include benches/code_pins.sp
let carrier = 1.05 / $targets
.include benches/pulse_length.sp
let wake_stop = pulse_end + 900e-9 + 2e-9
set wake_stop = "$&wake_stop"
tran 5n $wake_stop
wrdata wake.txt v(load) v(xdut.env0) v(xdut.env3)
.endc
.include benches/code_check.sp
.end
