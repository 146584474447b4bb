* pulse35: one pulse on the code nearest 3.5 GHz
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
set targets = ( 3.5e9 )
set search_start = ( 13 11 39 58 56 )
set with_mid = 0
.endc
.include benches/code_start.sp
.include benches/pulse_pair.sp
.include benches/code_search.sp
.include benches/pulse_search.sp
.end
