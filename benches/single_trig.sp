* ARMED START, TRIG EVERY 100 NS
* The operating point holds prebias high, which is the armed state after a long hold (the coupling
* capacitor charged to mid-rail). pd is held for the first 0.5 ns so that it starts cleared.
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vprebias prebias_src 0 pwl(0 {vdd} {t_trig} {vdd} {t_trig+100p} 0)
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 50n 100n)
vtx_en tx_en_src 0 {vdd}
