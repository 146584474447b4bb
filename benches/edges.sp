* edges: envelope edges against their half-counts on the 4.5 GHz code of this sample
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
set targets = ( 4.5e9 )
.endc
.include benches/code_search.sp
.control
save v(xdut.ck) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
set wr_singlescale
set wr_vecnames
alterparam code = $nearest
reset
tran 10p 12n
wrdata edges.txt v(xdut.ck) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
.endc
.end
