.control
delete all
save v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
set wr_singlescale
set wr_vecnames

* PULSES AT THE TWO NEAREST CODES
* A target beyond the bank's range has one code, and one pulse. Each transient ends 2 ns after the
* pulse, where the spectrum window closes. The mid code follows when with_mid is set, for the untrimmed
* figure, with room for a carrier up to 1.6 times slower.
* Every tran makes a new plot, so the stop times are kept as variables.
let carrier = 0
foreach period $code_periods
  let carrier = carrier + ($period - carrier) * ($period gt carrier)
end
set carrier_period = "$&carrier"
.include benches/pulse_length.sp
let pulse_stop = pulse_end + 2e-9
set pulse_stop = "$&pulse_stop"
set pulse_codes = ( $codes )
if $codes[1] = $codes[2]
  set pulse_codes = ( $codes[1] )
end
set trimmed = $#pulse_codes
if $with_mid > 0
  set pulse_codes = ( $pulse_codes 32 )
end
set count = 0
foreach pulse_code $pulse_codes
  let count = $count + 1
  set count = "$&count"
  let code = $pulse_code
.include benches/code_pins.sp
  set name = pulse_code$pulse_code
  if $count > $trimmed
    set name = pulse_mid
    let carrier = 1.6 * $carrier_period
.include benches/pulse_length.sp
    let pulse_stop = pulse_end + 2e-9
    set pulse_stop = "$&pulse_stop"
  end
  tran 10p $pulse_stop
  wrdata $name v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
end
.endc
