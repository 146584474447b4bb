.control
save v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
set wr_singlescale
set wr_vecnames

* PULSES AT THE TWO NEAREST CODES
foreach code $codes
  alterparam code = $code
  reset
  tran 10p 12n
  wrdata pulse_code$code v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
end

* UNTRIMMED PULSE AT THE MID CODE
if $with_mid > 0
  alterparam code = 32
  reset
  tran 10p 12n
  wrdata pulse_mid v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
end
.endc
