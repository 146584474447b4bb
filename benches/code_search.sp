.control
* CODE SEARCH ON THE CARRIER PERIOD
* For each target in $targets the carrier period is a third of one ring period on pa. It rises with
* the code, so six halvings leave the pair of codes around the target, both appended to $codes. The
* nearer of the two by carrier period goes to $nearest. The code pins are moved with alter, which
* keeps the parsed circuit and its mismatch sample, because an alterparam and reset would parse the
* whole macro again at every step. Search pulses start at 1.5 ns because the operating point already
* holds the armed state.
save v(xdut.pa)
set codes = ( )
set nearest = ( )
alterparam t_trig = 1.5e-9
reset
foreach target $targets
  set lo = 0
  set hi = 63
  set miss_lo = 1
  set miss_hi = 1
  repeat 6
    let code = floor(($lo + $hi) / 2)
    set mid = "$&code"
.include benches/code_pins.sp
    tran 50p 8n
    meas tran ring_a when v(xdut.pa)=0.8 rise=2
    meas tran ring_b when v(xdut.pa)=0.8 rise=3
    let miss = (ring_b - ring_a) / 3 * $target - 1
    let size = abs(miss)
    if miss < 0
      set lo = $mid
      set miss_lo = "$&size"
    else
      set hi = $mid
      set miss_hi = "$&size"
    end
  end
  set codes = ( $codes $lo $hi )
  if $miss_lo < $miss_hi
    set nearest = ( $nearest $lo )
  else
    set nearest = ( $nearest $hi )
  end
  echo "search $target: codes $lo $hi, carrier misses $miss_lo $miss_hi"
end
.endc
