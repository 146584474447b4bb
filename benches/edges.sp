* edges: envelope edges against their half-counts on the 4.5 GHz code of this sample
.param code=5 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
* CODE SEARCH ON THE RING PERIOD
* The search starts from the code that the corner's delay table predicts (4 at both ss corners, 27 at
* tt_27C_1v80 and 50 at ff_m20C_1v98, extracted ring), jumps by the measured error at about 3% of the
* period a code, then steps by one code until the target is bracketed. Each search pulse is cut once
* pa has run four periods. The code pins move with alter, which keeps the parsed circuit and its
* mismatch sample without a new parse.
save v(xdut.pa) v(vdd)
let target = 3 / 4.5e9
tran 50p 0.1n
let corner_vdd = v(vdd)[0]
let guess = 4
if corner_vdd > 1.7
  let guess = 27
end
if corner_vdd > 1.9
  let guess = 50
end
set code_now = "$&guess"
set best_code = -1
set best_miss = 1
set code_fast = -1
set code_slow = -1
setplot const
let step = 0
while step < 10
  let code = $code_now
.include benches/code_pins.sp
  tran 20p 6.5n
  let half = v(vdd)[0] / 2
  let ring_a = -1
  let ring_b = -1
  meas tran ring_a when v(xdut.pa)=$&half rise=2
  meas tran ring_b when v(xdut.pa)=$&half rise=4
  let miss = (ring_b - ring_a) / 2 / target - 1
  if abs(miss) < abs($best_miss)
    set best_code = $code_now
    set best_miss = "$&miss"
  end
  if miss < 0
    set code_fast = $code_now
  else
    set code_slow = $code_now
  end
  echo "search code $code_now ring period miss $&miss"
  if ($code_fast >= 0) and ($code_slow >= 0) and (abs($code_slow - $code_fast) = 1)
    break
  end
  if step = 0
    let jump = floor(miss / 0.03 + 0.5)
    if jump = 0
      let jump = 2 * (miss gt 0) - 1
    end
    let code_next = $code_now - jump
  else
    let code_next = $code_now + 1 - 2 * (miss gt 0)
  end
  let code_next = code_next * (code_next gt 0)
  let code_next = code_next - (code_next - 63) * (code_next gt 63)
  if code_next = $code_now
    break
  end
  set code_now = "$&code_next"
  let step = step + 1
end
echo "code = $best_code"
let miss_pct = $best_miss * 100
echo "ring_period_miss_pct = $&miss_pct"

* ONE PULSE ON THE NEAREST CODE
save v(xdut.ck) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
set wr_singlescale
set wr_vecnames
let code = $best_code
.include benches/code_pins.sp
tran 20p 9n
wrdata edges.txt v(xdut.ck) v(xdut.env0) v(xdut.env1) v(xdut.env2) v(xdut.env3)
.endc
.end
