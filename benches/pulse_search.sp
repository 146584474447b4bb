.control
delete all
save v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
set wr_singlescale
set wr_vecnames

* PULSES AT THE TWO NEAREST CODES
* The mid code follows when $with_mid is set, for the untrimmed figure.
set pulse_codes = ( $codes )
if $with_mid > 0
  set pulse_codes = ( $codes 32 )
end
set count = 0
foreach pulse_code $pulse_codes
  let count = $count + 1
  set count = "$&count"
  let code = $pulse_code
.include benches/code_pins.sp
  tran 10p 12n
  set name = pulse_code$pulse_code
  if $count > $#codes
    set name = pulse_mid
  end
  wrdata $name v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
end
.endc
