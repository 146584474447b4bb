* edges: envelope edges against their half-counts on the 4.5 GHz code of this sample
.param code=5 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
set targets = ( 4.5e9 )
set search_start = ( 1 0 23 50 45 )
set search_nearest_only = 1
.endc
.include benches/code_start.sp
.control

* PULSE ON THE CORNER'S CODE
* The pulse doubles as the first probe of the code search, its ring period taken from pa as a probe
* takes it. The transient ends after the clock edge that closes the window of ENV3's fall, allowing
* for a carrier 5% slower than the target.
set edge_vectors = ( v(xdut.ck) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3) )
save $edge_vectors v(xdut.pa)
set wr_singlescale
set wr_vecnames
let code = $search_code
.include benches/code_pins.sp
let carrier = 1.05 / $targets
.include benches/pulse_length.sp
set edges_stop = "$&pulse_end"
tran 20p $edges_stop
let level = @vbench[dc] / 2
meas tran search_two when v(xdut.pa)=$&level rise=2
meas tran search_three when v(xdut.pa)=$&level rise=3
let period = (search_three - search_two) / 3
set probed_codes = ( $search_code )
set probed_periods = ( "$&period" )
wrdata edges.txt $edge_vectors
.endc
.include benches/code_search.sp
.control
echo "code = $nearest"
let miss_pct = 100 * $nearest_misses
echo "ring_period_miss_pct = $&miss_pct"

* PULSE ON THE NEAREST CODE
* Only where the search moved away from the corner's code.
if $nearest ne $search_code
  let code = $nearest
.include benches/code_pins.sp
  tran 20p $edges_stop
  wrdata edges.txt $edge_vectors
end
.endc
.end
