* pulse45: one pulse on the code nearest 4.5 GHz
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
set targets = ( 4.5e9 )
set search_start = ( 1 0 23 49 45 )
set with_mid = 0
.endc
.include benches/code_start.sp
.include benches/pulse_pair.sp
.include benches/code_search.sp
.include benches/pulse_search.sp
.end
