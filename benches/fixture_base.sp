* LEVELS ABOVE THE LEAF CELLS
.include spice/sum_block.sp
.include spice/counter.sp
.include spice/envelope.sp
.include spice/ludpulse_tx.sp

* SOLVER
* KLU halves the transient time of the whole macro. No bench of the whole macro runs .noise, which
* KLU would break.
.option klu

* SUPPLY THROUGH 0.5 OHMS AND 1 NH
vsupply supply 0 {vdd}
rsupply supply supply_wire 0.5
lsupply supply_wire vdd 1n
vbench vio 0 {vdd}

* LOAD
cpad out 0 200f
ccouple out load 100p
rload load 0 50

* TRIGGER THROUGH A KIT BUFFER
xbuf_trig trig_src 0 0 vio vio trig sky130_fd_sc_hd__buf_2

* CODE, START AND STOP PINS
* Each pin is one bit of the integer parameters code, start and stop.
vcode0 code0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
vstart0 start0_src 0 {vdd*(floor(start/1)-2*floor(start/2))}
vstart1 start1_src 0 {vdd*(floor(start/2)-2*floor(start/4))}
vstart2 start2_src 0 {vdd*(floor(start/4)-2*floor(start/8))}
vstart3 start3_src 0 {vdd*(floor(start/8)-2*floor(start/16))}
vstop0 stop0_src 0 {vdd*(floor(stop/1)-2*floor(stop/2))}
vstop1 stop1_src 0 {vdd*(floor(stop/2)-2*floor(stop/4))}
vstop2 stop2_src 0 {vdd*(floor(stop/4)-2*floor(stop/8))}
vstop3 stop3_src 0 {vdd*(floor(stop/8)-2*floor(stop/16))}
xbuf_code0 code0_src 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_src 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_src 0 0 vio vio code2 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_src 0 0 vio vio code3 sky130_fd_sc_hd__buf_2
xbuf_code4 code4_src 0 0 vio vio code4 sky130_fd_sc_hd__buf_2
xbuf_code5 code5_src 0 0 vio vio code5 sky130_fd_sc_hd__buf_2
xbuf_start0 start0_src 0 0 vio vio start0 sky130_fd_sc_hd__buf_2
xbuf_start1 start1_src 0 0 vio vio start1 sky130_fd_sc_hd__buf_2
xbuf_start2 start2_src 0 0 vio vio start2 sky130_fd_sc_hd__buf_2
xbuf_start3 start3_src 0 0 vio vio start3 sky130_fd_sc_hd__buf_2
xbuf_stop0 stop0_src 0 0 vio vio stop0 sky130_fd_sc_hd__buf_2
xbuf_stop1 stop1_src 0 0 vio vio stop1 sky130_fd_sc_hd__buf_2
xbuf_stop2 stop2_src 0 0 vio vio stop2 sky130_fd_sc_hd__buf_2
xbuf_stop3 stop3_src 0 0 vio vio stop3 sky130_fd_sc_hd__buf_2
