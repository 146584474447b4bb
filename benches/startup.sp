* startup: carrier settling from run with Start = 1 and Stop = 12, then a start after a short rest
.param code=24 start=1 stop=12 t_trig=20n
.include benches/fixture.sp

* STIMULUS
* The first trig finds the ring after an endless rest (the operating point), the second 40 ns later
* finds it some 30 ns after the first pulse ended.
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 20n 40n)
vprebias prebias_src 0 pwl(0 0 2n 0 2.1n {vdd} {t_trig} {vdd} {t_trig+100p} 0)
vtx_en tx_en_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

.control
save v(xdut.run) v(xdut.lo) v(vdd) v(trig) v(xdut.pa)
set wr_singlescale
set wr_vecnames
tran 1p 76n 18n
wrdata startup.txt v(xdut.run) v(xdut.lo) v(vdd) v(trig) v(xdut.pa)
.endc
.end
