.include benches/fixture_base.sp

* TRANSMITTER
xdut vdd 0 out trig tx_en pd prebias code0 code1 code2 code3 code4 code5
+ start0 start1 start2 start3 stop0 stop1 stop2 stop3 ludpulse_tx

* SEQUENCER
* The sequencer's gate-level netlist runs in Icarus. Kit buffers carry the chip's inputs to it, and kit
* buffers on the macro's supply carry its outputs to the transmitter, so every edge that the
* transmitter sees comes from a kit cell.
xbuf_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xbuf_rst_n rst_n_src 0 0 vio vio rst_n sky130_fd_sc_hd__buf_2
xbuf_sleep sleep_src 0 0 vio vio sleep sky130_fd_sc_hd__buf_2
xbuf_data data_src 0 0 vio vio data sky130_fd_sc_hd__buf_2
aread [clk rst_n sleep data] [clk_d rst_n_d sleep_d data_d] read_bridge
aseq [clk_d rst_n_d sleep_d data_d] [pd_d prebias_d tx_en_d ready_d] sequencer
adrive [pd_d prebias_d tx_en_d] [pd_seq prebias_seq tx_en_seq] drive_bridge
xbuf_pd pd_seq 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_prebias prebias_seq 0 0 vdd vdd prebias sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_seq 0 0 vdd vdd tx_en sky130_fd_sc_hd__buf_2
.model read_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ludpulse_seq.vvp"] delay=1p
.model drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* XSPICE devices cut trtol to 1 for the whole circuit unless xtrtol says otherwise, which would make
* the transmitter's step control differ from every other bench's.
.option xtrtol=7
