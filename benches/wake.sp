* wake: first pulse after deep power-down against the tenth, 4.5 GHz code, Start = 1
.param code=32 start=1 stop=3 t_trig=1.5n t_wake=0.2n t_arm=0.8n
.include benches/fixture.sp

* STIMULUS
* pd falls at t_wake, prebias is held for t_arm (four 37.8 MHz clocks), then tx_en rises and trig
* fires every 100 ns. The coupling capacitor starts discharged.
vpd pd_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0)
vprebias prebias_src 0 pwl(0 0 {t_wake} 0 {t_wake+100p} {vdd} {t_wake+t_arm} {vdd} {t_wake+t_arm+100p} 0)
vtx_en tx_en_src 0 pwl(0 0 {t_wake+t_arm} 0 {t_wake+t_arm+100p} {vdd})
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 50n 100n)
.ic v(out)=0

.control
set targets = ( 4.5e9 )
.endc
.include benches/code_search.sp
.control
save v(load) v(xdut.env0) v(xdut.env3)
set wr_singlescale
set wr_vecnames
alterparam code = $nearest
alterparam t_wake = 20e-9
alterparam t_arm = 106e-9
alterparam t_trig = 140e-9
reset
tran 1n 1050n 130n
wrdata wake.txt v(load) v(xdut.env0) v(xdut.env3)
.endc
.end
