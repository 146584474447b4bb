.control
* FIRST TWO PULSES
* The corner's code and its neighbour on the target's side are pulsed first, and each pulse's ring
* period, taken from pa as a probe takes it, seeds the code search. A target beyond the bank's range
* has one code, and one pulse. Each transient ends 2 ns after the pulse, where the spectrum window
* closes, allowing for a carrier 5% slower than the target.
set pulse_vectors = ( v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3) )
save $pulse_vectors v(xdut.pa)
set wr_singlescale
set wr_vecnames
let carrier = 1.05 / $targets
.include benches/pulse_length.sp
let pulse_stop = pulse_end + 2e-9
set pulse_stop = "$&pulse_stop"
set probed_codes = ( )
set probed_periods = ( )
set pulsed_codes = ( )
set pulse_code = $search_code
set count = 0
while $count < 2
  let code = $pulse_code
.include benches/code_pins.sp
  tran 10p $pulse_stop
  wrdata pulse_code$pulse_code $pulse_vectors
  let level = @vbench[dc] / 2
  meas tran search_two when v(xdut.pa)=$&level rise=2
  meas tran search_three when v(xdut.pa)=$&level rise=3
  let period = (search_three - search_two) / 3
  set probed_codes = ( $probed_codes $pulse_code )
  set probed_periods = ( $probed_periods "$&period" )
  set pulsed_codes = ( $pulsed_codes $pulse_code )
  echo "pulse code $pulse_code: carrier period $&period s"
  let next = $pulse_code + 1 - 2 * (period * $targets gt 1)
  let next = next + (next lt 0) - (next gt 63)
  set pulse_code = "$&next"
  if $pulse_code = $probed_codes[1]
    break
  end
  let count = $count + 1
  set count = "$&count"
end
.endc
