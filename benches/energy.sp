* energy: supply energy of the third pulse at 10 MHz, worst of the three centres
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp

* CODE SEARCH
* The row is judged at tt alone, so the codes that give the three centres there are probed first.
.control
set targets = ( 3.5e9 4.0e9 4.5e9 )
set search_start = ( 13 11 39 58 56 )
set search_probes = ( 39 40 33 32 23 22 )
.endc
.include benches/code_search.sp
.control

* THREE PULSES AT EACH CENTRE
delete all
save v(supply) i(vsupply) v(trig)
set wr_singlescale
set wr_vecnames
foreach centre_code $nearest
  let code = $centre_code
.include benches/code_pins.sp
  tran 1n 305n
  wrdata energy_$centre_code v(supply) i(vsupply) v(trig)
end
.endc
.end
