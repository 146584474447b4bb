* sleep: supply current in deep power-down with every input still
.param code=24 start=1 stop=3
.include benches/fixture.sp

* STIMULUS
vtrig trig_src 0 0
vprebias prebias_src 0 0
vtx_en tx_en_src 0 0
vpd pd_src 0 {vdd}

.control
save i(vsupply)
tran 1n 1u
meas tran idd avg i(vsupply) from=900n to=1u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
