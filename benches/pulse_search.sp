.control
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
  let vio = @vbench[dc]
  alter vcode0 dc = vio * (code - 2 * floor(code / 2))
  alter vcode1 dc = vio * (floor(code / 2) - 2 * floor(code / 4))
  alter vcode2 dc = vio * (floor(code / 4) - 2 * floor(code / 8))
  alter vcode3 dc = vio * (floor(code / 8) - 2 * floor(code / 16))
  alter vcode4 dc = vio * (floor(code / 16) - 2 * floor(code / 32))
  alter vcode5 dc = vio * (floor(code / 32) - 2 * floor(code / 64))
  tran 10p 12n
  set name = pulse_code$pulse_code
  if $count > $#codes
    set name = pulse_mid
  end
  wrdata $name v(load) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
end
.endc
