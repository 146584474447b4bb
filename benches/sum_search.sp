.control
* CODE SEARCH ON THE RING'S CARRIER PERIOD
* The carrier period (a third of the ring period) is taken on pa over two ring periods, after the
* first. It rises with the code, so six halvings leave the pair of codes around the target; the
* nearer of the two by carrier period is kept in the variable code. (A dollar sign after a space is
* read as a comment in an included file, so the variables are written without one.)
let lo = 0
let hi = 63
let miss_lo = 1
let miss_hi = 1
let f_target = 1*$target
repeat 6
  let mid = floor((lo+hi)/2)
  set mid = "$&mid"
  alterparam code=$mid
  reset
  tran 20p 7n
  let vh = v(half)[0]
  meas tran ring_a when v(pa)=$&vh rise=2
  meas tran ring_b when v(pa)=$&vh rise=4
  let miss = (ring_b-ring_a)/6*f_target-1
  if miss < 0
    let lo = mid
    let miss_lo = abs(miss)
  else
    let hi = mid
    let miss_hi = abs(miss)
  end
end
if miss_lo < miss_hi
  let best = lo
else
  let best = hi
end
set code = "$&best"
echo "search: codes $&lo $&hi, carrier misses $&miss_lo $&miss_hi, code $&best"
.endc
