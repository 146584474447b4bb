* wake: first pulse after deep power-down against the tenth, 4.5 GHz code, Start = 1
.param code=32 start=1 stop=3 t_trig=1.5n t_wake=0.2n t_arm=0.8n
.include benches/fixture.sp

* STIMULUS
* pd falls at t_wake, prebias is held for t_arm, then tx_en rises and trig fires every 100 ns. The
* code search runs with a short wake, and the wake run below moves these sources to its own times.
* The coupling capacitor starts discharged.
vpd pd_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0)
vprebias prebias_src 0 pwl(0 0 {t_wake} 0 {t_wake+100p} {vdd} {t_wake+t_arm} {vdd} {t_wake+t_arm+100p} 0)
vtx_en tx_en_src 0 pwl(0 0 {t_wake+t_arm} 0 {t_wake+t_arm+100p} {vdd})
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 50n 100n)
.ic v(out)=0

.control
set targets = ( 4.5e9 )
set search_start = ( 3 26 50 )
.endc
.include benches/code_search.sp
.control

* WAKE ON THE CODE FOUND
* pd falls at 20 ns, prebias is held for 106 ns (four 37.8 MHz clocks) and trig first rises at 140 ns.
* The sources move with alter, which keeps the parsed circuit.
delete all
save v(load) v(xdut.env0) v(xdut.env3)
set wr_singlescale
set wr_vecnames
let code = $nearest
.include benches/code_pins.sp
let level = @vbench[dc]
alter @vpd[pwl] = [ 0 $&level 20e-9 $&level 20.1e-9 0 ]
alter @vprebias[pwl] = [ 0 0 20e-9 0 20.1e-9 $&level 126e-9 $&level 126.1e-9 0 ]
alter @vtx_en[pwl] = [ 0 0 126e-9 0 126.1e-9 $&level ]
alter @vtrig[pulse] = [ 0 $&level 140e-9 100e-12 100e-12 50e-9 100e-9 ]
tran 1n 1050n 130n
wrdata wake.txt v(load) v(xdut.env0) v(xdut.env3)
.endc
.end
