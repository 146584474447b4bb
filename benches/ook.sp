* ook: pattern 1 0 1 1 0 1 at 10 MHz through tx_en, on the 4.0 GHz code of this corner
.param code=32 start=1 stop=3 t_trig=60n
.include benches/fixture.sp

* STIMULUS
* pd clears the macro for the first 0.5 ns. trig rises every 100 ns from 60 ns, and tx_en changes
* 50 ns ahead of the trig edge that it gates.
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 50n 100n)
vtx_en tx_en_src 0 pwl(0 {vdd} 110n {vdd} 110.1n 0 210n 0 210.1n {vdd} 410n {vdd} 410.1n 0 510n 0 510.1n {vdd})
vprebias prebias_src 0 pwl(0 {vdd} {t_trig} {vdd} {t_trig+100p} 0)
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

.control
set targets = ( 4.0e9 )
.endc
.include benches/code_search.sp
.control
save v(load) v(trig) v(tx_en) v(xdut.env0)
alterparam code = $nearest
alterparam t_trig = 60e-9
reset
set wr_singlescale
set wr_vecnames
tran 1n 660n
wrdata ook.txt v(load) v(trig) v(tx_en) v(xdut.env0)
.endc
.end
