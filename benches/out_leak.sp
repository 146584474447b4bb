* out_leak: leakage into out in READY, between pulses, with out held at mid-rail
.param code=32 start=1 stop=3
.include benches/fixture.sp

* STIMULUS
* pd clears the macro for the first 0.5 ns, then the transmitter waits with tx_en high and no trig.
* vhold stands in for the charged coupling capacitor.
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vprebias prebias_src 0 0
vtx_en tx_en_src 0 {vdd}
vtrig trig_src 0 0
vhold out 0 {vdd/2}

.control
save i(vhold)
tran 1n 300n
meas tran leak avg i(vhold) from=200n to=300n
let out_leak_na = leak * 1e9
let drift_mv_per_us = leak / 100.2e-12 * 1e-3
echo "out_leak_na = $&out_leak_na"
echo "drift_mv_per_us = $&drift_mv_per_us"
.endc
.end
