* startup: carrier settling from run with Start = 1 and Stop = 12, then a start after 25 ns of rest,
* on the 4.0 GHz code of this corner
.param code=32 start=1 stop=12 t_trig=1.5n
.include benches/fixture.sp

* STIMULUS
* The first trig finds the ring after an endless rest (the operating point). The run below moves the
* second trig to 25 ns after the first pulse has ended. pd clears the macro for the first 0.5 ns.
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 20n 40n)
vprebias prebias_src 0 pwl(0 {vdd} {t_trig} {vdd} {t_trig+100p} 0)
vtx_en tx_en_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

.control
set targets = ( 4.0e9 )
set search_start = ( 6 5 33 53 51 )
set search_nearest_only = 1
.endc
.include benches/code_start.sp
.control

* TWO STARTS ON THE CORNER'S CODE
* The run doubles as the first probe of the code search, its ring period taken from pa as a probe takes
* it, and ends 1.5 ns after the second trig, once the ring's first edge has come. The second trig is
* placed for a carrier 5% slower than the target.
set startup_vectors = ( v(xdut.run) v(xdut.xsum.la) v(xdut.xsum.lb) v(xdut.xsum.lc) v(vdd) v(trig) v(xdut.pa) v(xdut.env0) )
save $startup_vectors
set wr_singlescale
set wr_vecnames
let code = $search_code
.include benches/code_pins.sp
let carrier = 1.05 / $targets
.include benches/pulse_length.sp
let level = @vbench[dc]
let first = trig_source[2]
let second = pulse_end + 25e-9
let repeat = second - first
alter @vtrig[pulse] = [ 0 $&level $&first 100e-12 100e-12 20e-9 $&repeat ]
let startup_stop = second + 1.5e-9
set startup_stop = "$&startup_stop"
tran 10p $startup_stop
wrdata startup.txt $startup_vectors
let level = @vbench[dc] / 2
meas tran search_two when v(xdut.pa)=$&level rise=2
meas tran search_three when v(xdut.pa)=$&level rise=3
let period = (search_three - search_two) / 3
set probed_codes = ( $search_code )
set probed_periods = ( "$&period" )
.endc
.include benches/code_search.sp
.control

* TWO STARTS ON THE NEAREST CODE
* Only where the search moved away from the corner's code.
if $nearest ne $search_code
  let code = $nearest
.include benches/code_pins.sp
  tran 10p $startup_stop
  wrdata startup.txt $startup_vectors
end
.endc
.end
