* sleep: supply current of the macro in deep power-down with the bench clock stopped
.param code=24 start=1 stop=3
.include benches/fixture_macro.sp

* STIMULUS
* rst_n is low at the operating point, so every flop starts in its reset state, and is released at
* 100 ns. The clock never runs, so the sequencer stays in SLEEP with pd high.
vclk clk_src 0 0
vrst_n rst_n_src 0 pwl(0 0 100n 0 101n {vdd})
vsleep sleep_src 0 {vdd}
vdata data_src 0 0
vtrig trig_src 0 0

.control
save i(vsupply) v(xdut.pd) v(xdut.prebias) v(xdut.tx_en)
tran 1n 1u
meas tran idd avg i(vsupply) from=900n to=1u
meas tran pd_v avg v(xdut.pd) from=900n to=1u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
