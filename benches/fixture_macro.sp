.include benches/fixture_base.sp
.include spice/ludpulse.sp

* MACRO
xdut vdd 0 out clk rst_n sleep data trig ready code0 code1 code2 code3 code4 code5
+ start0 start1 start2 start3 stop0 stop1 stop2 stop3 ludpulse

* DIGITAL INPUTS THROUGH KIT BUFFERS
xbuf_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xbuf_rst_n rst_n_src 0 0 vio vio rst_n sky130_fd_sc_hd__buf_2
xbuf_sleep sleep_src 0 0 vio vio sleep sky130_fd_sc_hd__buf_2
xbuf_data data_src 0 0 vio vio data sky130_fd_sc_hd__buf_2
