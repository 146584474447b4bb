* ook: pattern 1 0 1 1 0 1 at 10 MHz through tx_en, on the 4.0 GHz code of this corner
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp

* STIMULUS
* pd clears the macro for the first 0.5 ns. The code search fires trig at t_trig, and the pattern run
* moves trig to every 100 ns from 60 ns. tx_en changes 50 ns ahead of the trig edge that it gates.
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 50n 100n)
vtx_en tx_en_src 0 pwl(0 {vdd} 110n {vdd} 110.1n 0 210n 0 210.1n {vdd} 410n {vdd} 410.1n 0 510n 0 510.1n {vdd})
vprebias prebias_src 0 pwl(0 {vdd} {t_trig} {vdd} {t_trig+100p} 0)
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

.control
set targets = ( 4.0e9 )
set search_start = ( 8 6 33 54 )
.endc
.include benches/code_search.sp
.control

* PATTERN ON THE CODE FOUND
* trig and prebias move to 60 ns with alter, which keeps the parsed circuit.
delete all
save v(load) v(trig) v(tx_en) v(xdut.env0)
let code = $nearest
.include benches/code_pins.sp
let level = @vbench[dc]
alter @vtrig[pulse] = [ 0 $&level 60e-9 100e-12 100e-12 50e-9 100e-9 ]
alter @vprebias[pwl] = [ 0 $&level 60e-9 $&level 60.1e-9 0 ]
set wr_singlescale
set wr_vecnames
tran 1n 660n
wrdata ook.txt v(load) v(trig) v(tx_en) v(xdut.env0)
.endc
.end
