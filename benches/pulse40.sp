* pulse40: one pulse on the code nearest 4.0 GHz
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
set targets = ( 4.0e9 )
set search_start = ( 6 5 33 53 51 )
set with_mid = 0
.endc
.include benches/code_start.sp
.include benches/pulse_pair.sp
.include benches/code_search.sp
.include benches/pulse_search.sp
.end
