* energy: supply energy of the third pulse at 10 MHz, worst of the three centres
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
set targets = ( 3.5e9 4.0e9 4.5e9 )
.endc
.include benches/code_search.sp
.control
save v(supply) i(vsupply) v(trig)
set wr_singlescale
set wr_vecnames

* THREE PULSES AT EACH CENTRE
foreach code $nearest
  alterparam code = $code
  reset
  tran 1n 305n
  wrdata energy_$code v(supply) i(vsupply) v(trig)
end
.endc
.end
