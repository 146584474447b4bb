* SUM BLOCK DRIVEN BY THE REAL RING
* The ring with its delay cells, loaded as in spice/ludpulse_tx.sp (the clock buffer on pa, the phase
* loads on pb and pc, the 10 fF wire estimate in each delay cell), feeds the sum block. Only chip
* inputs (run, the code pins, the envelopes and oe) come through kit buffers. The supply comes through
* 0.5 ohms and 1 nH with the decoupling of ludpulse_tx, and out drives 200 fF and 100 pF in series with
* 50 ohms. Parameters: code, t_env (first envelope rise), t_step (envelope to envelope), t_len (length
* of env0), t_oe.
.include spice/ring.sp
.include spice/clock_buffer.sp
.include spice/phase_load.sp
.include spice/sum_block.sp
.option klu

* SUPPLY THROUGH 0.5 OHMS AND 1 NH, DECOUPLING AS IN LUDPULSE_TX
vsupply supply 0 {vdd}
rsupply supply supply_wire 0.5
lsupply supply_wire vdd 1n
xdecap_bare 0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 m=380 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdecap_damped 0 vdd_damped 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 m=1140 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdamping vdd vdd_damped sky130_fd_pr__res_generic_po w=48 l=2
vbench vio 0 {vdd}

* RUN AND CODE PINS THROUGH KIT BUFFERS
vrun run_src 0 pwl(0 0 {t_run} 0 {t_run+100p} {vdd})
vrun_b run_b_src 0 pwl(0 {vdd} {t_run} {vdd} {t_run+100p} 0)
xbuf_run run_src 0 0 vio vio run sky130_fd_sc_hd__buf_2
xbuf_run_b run_b_src 0 0 vio vio run_b sky130_fd_sc_hd__buf_2
vcode0 code0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
xbuf_code0 code0_src 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_src 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_src 0 0 vio vio code2 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_src 0 0 vio vio code3 sky130_fd_sc_hd__buf_2
xbuf_code4 code4_src 0 0 vio vio code4 sky130_fd_sc_hd__buf_2
xbuf_code5 code5_src 0 0 vio vio code5 sky130_fd_sc_hd__buf_2

* RING AND ITS LOADS AS IN LUDPULSE_TX
xring run run_b code0 code1 code2 code3 code4 code5 pa pb pc vdd 0 ring
xclock pa ck ck_b vdd 0 clock_buffer
xdummy_b pb vdd 0 phase_load
xdummy_c pc vdd 0 phase_load
cw_ck ck 0 8f
cw_ck_b ck_b 0 4f
cflops_ck ck 0 140f
cflops_ck_b ck_b 0 26f
cw_run run 0 3f
cw_run_b run_b 0 5f

* ENVELOPES AND OE THROUGH KIT BUFFERS
* env_k rises at t_env + k*t_step, and all four fall together at t_env + t_len, so all four are on
* from t_env + 3*t_step to t_env + t_len.
venv0 env0_src 0 pwl(0 0 {t_env} 0 {t_env+100p} {vdd} {t_env+t_len} {vdd} {t_env+t_len+100p} 0)
venv1 env1_src 0 pwl(0 0 {t_env+t_step} 0 {t_env+t_step+100p} {vdd} {t_env+t_len} {vdd} {t_env+t_len+100p} 0)
venv2 env2_src 0 pwl(0 0 {t_env+2*t_step} 0 {t_env+2*t_step+100p} {vdd} {t_env+t_len} {vdd} {t_env+t_len+100p} 0)
venv3 env3_src 0 pwl(0 0 {t_env+3*t_step} 0 {t_env+3*t_step+100p} {vdd} {t_env+t_len} {vdd} {t_env+t_len+100p} 0)
venv0b env0b_src 0 pwl(0 {vdd} {t_env} {vdd} {t_env+100p} 0 {t_env+t_len} 0 {t_env+t_len+100p} {vdd})
venv1b env1b_src 0 pwl(0 {vdd} {t_env+t_step} {vdd} {t_env+t_step+100p} 0 {t_env+t_len} 0 {t_env+t_len+100p} {vdd})
venv2b env2b_src 0 pwl(0 {vdd} {t_env+2*t_step} {vdd} {t_env+2*t_step+100p} 0 {t_env+t_len} 0 {t_env+t_len+100p} {vdd})
venv3b env3b_src 0 pwl(0 {vdd} {t_env+3*t_step} {vdd} {t_env+3*t_step+100p} 0 {t_env+t_len} 0 {t_env+t_len+100p} {vdd})
xbuf_env0 env0_src 0 0 vio vio env0 sky130_fd_sc_hd__buf_2
xbuf_env1 env1_src 0 0 vio vio env1 sky130_fd_sc_hd__buf_2
xbuf_env2 env2_src 0 0 vio vio env2 sky130_fd_sc_hd__buf_2
xbuf_env3 env3_src 0 0 vio vio env3 sky130_fd_sc_hd__buf_2
xbuf_env0b env0b_src 0 0 vio vio env0_b sky130_fd_sc_hd__buf_2
xbuf_env1b env1b_src 0 0 vio vio env1_b sky130_fd_sc_hd__buf_2
xbuf_env2b env2b_src 0 0 vio vio env2_b sky130_fd_sc_hd__buf_2
xbuf_env3b env3b_src 0 0 vio vio env3_b sky130_fd_sc_hd__buf_2
cw_env0 env0 0 6f
cw_env1 env1 0 6f
cw_env2 env2 0 6f
cw_env3 env3 0 6f
cw_env0_b env0_b 0 6f
cw_env1_b env1_b 0 6f
cw_env2_b env2_b 0 6f
cw_env3_b env3_b 0 6f
voe oe_src 0 {vdd}
voeb oeb_src 0 0
xbuf_oe oe_src 0 0 vio vio oe sky130_fd_sc_hd__buf_2
xbuf_oeb oeb_src 0 0 vio vio oe_b sky130_fd_sc_hd__buf_2
cw_oe oe 0 4f
cw_oe_b oe_b 0 4f

* SUM BLOCK AND LOAD
xsum pa pb pc env0 env1 env2 env3 env0_b env1_b env2_b env3_b oe oe_b out vdd 0 sum_block
cpad out 0 200f
ccouple out load 100p
rload load 0 50

* The coupling capacitor starts charged to mid-rail, as prebias leaves it.
.ic v(out)={vdd/2} v(load)=0

* PROBES
vhalf half 0 {vdd/2}

