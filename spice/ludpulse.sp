.subckt ludpulse vdd vss out clk rst_n sleep data trig ready code0 code1 code2 code3 code4 code5
+ start0 start1 start2 start3 stop0 stop1 stop2 stop3

* SEQUENCER
xseq clk rst_n sleep data pd prebias tx_en ready vdd vss ludpulse_seq

* TRANSMITTER
xtx vdd vss out trig tx_en pd prebias code0 code1 code2 code3 code4 code5
+ start0 start1 start2 start3 stop0 stop1 stop2 stop3 ludpulse_tx

* ESTIMATED WIRE LOADS
cw_pd pd vss 5f            $ estimated wire load, sequencer to pulse_ctl
cw_prebias prebias vss 5f  $ estimated wire load
cw_tx_en tx_en vss 5f      $ estimated wire load

.ends
