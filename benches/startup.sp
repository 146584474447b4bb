* startup: carrier settling from run with Start = 1 and Stop = 12, then a start after a short rest,
* on the 4.0 GHz code of this corner
.param code=32 start=1 stop=12 t_trig=1.5n
.include benches/fixture.sp

* STIMULUS
* The first trig finds the ring after an endless rest (the operating point), the second 40 ns later
* finds it some 25 ns after the first pulse ended. pd clears the macro for the first 0.5 ns.
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 20n 40n)
vprebias prebias_src 0 pwl(0 {vdd} {t_trig} {vdd} {t_trig+100p} 0)
vtx_en tx_en_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

.control
set targets = ( 4.0e9 )
set search_start = ( 8 34 54 )
.endc
.include benches/code_search.sp
.control
let code = $nearest
.include benches/code_pins.sp
delete all
save v(xdut.run) v(xdut.xsum.la) v(xdut.xsum.lb) v(xdut.xsum.lc) v(vdd) v(trig) v(xdut.pa) v(xdut.env0)
set wr_singlescale
set wr_vecnames
tran 10p 46n
wrdata startup.txt v(xdut.run) v(xdut.xsum.la) v(xdut.xsum.lb) v(xdut.xsum.lc) v(vdd) v(trig) v(xdut.pa) v(xdut.env0)
.endc
.end
