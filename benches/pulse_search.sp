.control

* PULSES AT THE BRACKET
* Every code of the bracket that has no pulse yet is pulsed as well, a code that the search only
* probed included, and the mid code follows when with_mid is set, for the untrimmed figure, with room
* for a carrier up to 1.6 times slower. Every tran makes a new plot, so the stop times are kept as
* variables.
foreach bracket_code $codes
  set known = 0
  foreach pulsed_code $pulsed_codes
    if $pulsed_code = $bracket_code
      set known = 1
    end
  end
  if $known = 0
    let code = $bracket_code
.include benches/code_pins.sp
    tran 10p $pulse_stop
    wrdata pulse_code$bracket_code $pulse_vectors
    set pulsed_codes = ( $pulsed_codes $bracket_code )
  end
end
if $with_mid > 0
  let code = 32
.include benches/code_pins.sp
  let carrier = 1.6 / $targets
.include benches/pulse_length.sp
  let mid_stop = pulse_end + 2e-9
  set mid_stop = "$&mid_stop"
  tran 10p $mid_stop
  wrdata pulse_mid $pulse_vectors
end
.endc
