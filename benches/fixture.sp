.include benches/fixture_base.sp

* TRANSMITTER
xdut vdd 0 out trig tx_en pd prebias code0 code1 code2 code3 code4 code5
+ start0 start1 start2 start3 stop0 stop1 stop2 stop3 ludpulse_tx

* DIGITAL INPUTS THROUGH KIT BUFFERS
xbuf_tx_en tx_en_src 0 0 vio vio tx_en sky130_fd_sc_hd__buf_2
xbuf_pd pd_src 0 0 vio vio pd sky130_fd_sc_hd__buf_2
xbuf_prebias prebias_src 0 0 vio vio prebias sky130_fd_sc_hd__buf_2
