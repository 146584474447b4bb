* edges: envelope edges against their half-counts on the 4.5 GHz code of this sample
.param code=5 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
set targets = ( 4.5e9 )
set search_start = ( 1 0 23 50 )
set search_nearest_only = 1
.endc
.include benches/code_search.sp
.control
echo "code = $nearest"
let miss_pct = 100 * $nearest_misses
echo "ring_period_miss_pct = $&miss_pct"

* ONE PULSE ON THE NEAREST CODE
* The transient ends after the clock edge that closes the window of ENV3's fall.
delete all
save v(xdut.ck) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
set wr_singlescale
set wr_vecnames
let code = $nearest
.include benches/code_pins.sp
let carrier = (1 + $nearest_misses) / $targets
.include benches/pulse_length.sp
let edges_stop = pulse_end
set edges_stop = "$&edges_stop"
tran 20p $edges_stop
wrdata edges.txt v(xdut.ck) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
.endc
.end
