.control

* PULSES AT THE BRACKET
* Every code of the bracket that the first two pulses did not cover is pulsed as well, and the mid
* code follows when with_mid is set, for the untrimmed figure, with room for a carrier up to 1.6 times
* slower. Every tran makes a new plot, so the stop times are kept as variables.
set pulse_codes = ( )
foreach bracket_code $codes
  set known = 0
  foreach pulsed_code $probed_codes
    if $pulsed_code = $bracket_code
      set known = 1
    end
  end
  foreach pulsed_code $pulse_codes
    if $pulsed_code = $bracket_code
      set known = 1
    end
  end
  if $known = 0
    set pulse_codes = ( $pulse_codes $bracket_code )
  end
end
foreach pulse_code $pulse_codes
  let code = $pulse_code
.include benches/code_pins.sp
  tran 10p $pulse_stop
  wrdata pulse_code$pulse_code $pulse_vectors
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
