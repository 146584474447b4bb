.control
* CODE SEARCH ON THE RING'S CARRIER PERIOD
* The carrier period (a third of the ring period) is taken on pa over two ring periods, after the
* first two, with the envelopes held off. It rises with the code, so six halvings leave the pair of
* codes around $target; the nearer of the two by carrier period is kept in $code.
set lo = 0
set hi = 63
set miss_lo = 1
set miss_hi = 1
repeat 6
  let mid = floor(($lo + $hi) / 2)
  set mid = "$&mid"
  alterparam code = $mid
  reset
  tran 20p 7n
  let vh = v(half)[0]
  meas tran ring_a when v(pa)=$&vh rise=2
  meas tran ring_b when v(pa)=$&vh rise=4
  let miss = (ring_b - ring_a) / 6 * $target - 1
  let size = abs(miss)
  if miss < 0
    set lo = $mid
    set miss_lo = "$&size"
  else
    set hi = $mid
    set miss_hi = "$&size"
  end
end
if $miss_lo < $miss_hi
  set code = $lo
else
  set code = $hi
end
echo "search $target: codes $lo $hi, carrier misses $miss_lo $miss_hi, code $code"
.endc
