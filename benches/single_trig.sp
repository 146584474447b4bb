* ARMED START, TRIG EVERY 100 NS
vtrig trig_src 0 pulse(0 {vdd} {t_trig} 100p 100p 50n 100n)
vprebias prebias_src 0 pwl(0 {vdd} {t_trig} {vdd} {t_trig+100p} 0)
vtx_en tx_en_src 0 {vdd}
vpd pd_src 0 0
