* sum_swing: sum block on the ring's own 4.5 GHz phases, all four slices on
* Peak-to-peak swing at the 50 ohm load with all four slices enabled, the width of every driver window,
* the time that a pfet and an nfet driver of one slice are both on, and duty and shortest half-cycle
* at out.
.param code=32 t_run=0.3n t_env=4n t_step=0.5n t_len=6n
.include benches/sum_fixture.sp
.control
set target = 4.5e9
.endc
.include benches/sum_search.sp
.control
* THE PULSE ON THE CODE FOUND
delete all
save v(pa) v(half) v(out) v(load) v(vdd) v(xsum.la) v(xsum.xslice0.gate_pca)
save v(xsum.xslice0.gate_pbc) v(xsum.xslice0.gate_pab) v(xsum.xslice0.gate_nab)
save v(xsum.xslice0.gate_nac) v(xsum.xslice0.gate_nbc) v(xsum.xslice1.gate_pca)
save v(xsum.xslice1.gate_pbc) v(xsum.xslice1.gate_pab) v(xsum.xslice1.gate_nab)
save v(xsum.xslice1.gate_nac) v(xsum.xslice1.gate_nbc) v(xsum.xslice2.gate_pca)
save v(xsum.xslice2.gate_pbc) v(xsum.xslice2.gate_pab) v(xsum.xslice2.gate_nab)
save v(xsum.xslice2.gate_nac) v(xsum.xslice2.gate_nbc) v(xsum.xslice3.gate_pca)
save v(xsum.xslice3.gate_pbc) v(xsum.xslice3.gate_pab) v(xsum.xslice3.gate_nab)
save v(xsum.xslice3.gate_nac) v(xsum.xslice3.gate_nbc)
let code = $nearest
.include benches/code_pins.sp
tran 2p 10.6n
let vh = v(half)[0]
meas tran ring_a when v(pa)=$&vh rise=3
meas tran ring_b when v(pa)=$&vh rise=6
let d_ps = 1e12 * (ring_b - ring_a) / 18
let carrier_ghz = 1e3 / (2 * d_ps)
echo "code = $nearest"
echo "d_ps = $&d_ps"
echo "carrier_ghz = $&carrier_ghz"

* WINDOW WITH ALL FOUR SLICES ON
* From 1 ns after env3 rises to the common fall of the envelopes.
let t_from = 4n + 1.5n + 1n
let t_to = 4n + 6n
meas tran load_max max v(load) from=$&t_from to=$&t_to
meas tran load_min min v(load) from=$&t_from to=$&t_to
let swing_mv = 1000 * (load_max - load_min)
meas tran out_mid avg v(out) from=$&t_from to=$&t_to
echo "swing_mv = $&swing_mv"

* DRIVER WINDOWS AND OVERLAP
* Each driver gate is active once a ring period, so its active fraction times 6 D is its window. A
* driver counts as on past mid-rail. The overlap is the time that any pfet and any nfet driver of one
* slice are on together, per carrier edge. The gates go slice by slice, three pfet gates first.
let vdd_now = v(vdd)
let window_min_d = 6
let window_max_d = 0
let overlap_ps = 0
let p_on = 0 * vdd_now
let n_on = 0 * vdd_now
let count = 0
foreach gate_node xsum.xslice0.gate_pca xsum.xslice0.gate_pbc xsum.xslice0.gate_pab xsum.xslice0.gate_nab xsum.xslice0.gate_nac xsum.xslice0.gate_nbc xsum.xslice1.gate_pca xsum.xslice1.gate_pbc xsum.xslice1.gate_pab xsum.xslice1.gate_nab xsum.xslice1.gate_nac xsum.xslice1.gate_nbc xsum.xslice2.gate_pca xsum.xslice2.gate_pbc xsum.xslice2.gate_pab xsum.xslice2.gate_nab xsum.xslice2.gate_nac xsum.xslice2.gate_nbc xsum.xslice3.gate_pca xsum.xslice3.gate_pbc xsum.xslice3.gate_pab xsum.xslice3.gate_nab xsum.xslice3.gate_nac xsum.xslice3.gate_nbc
  let position = count - 6 * floor(count / 6)
  let gate = v($gate_node)
  if position < 3
    let on = gate lt (vdd_now / 2)
    let p_on = p_on or on
  else
    let on = gate gt (vdd_now / 2)
    let n_on = n_on or on
  end
  meas tran frac avg on from=$&t_from to=$&t_to
  let width = 6 * frac
  if width < window_min_d
    let window_min_d = width
  end
  if width > window_max_d
    let window_max_d = width
  end
  if position eq 5
    let both = p_on and n_on
    meas tran frac avg both from=$&t_from to=$&t_to
    if frac * d_ps > overlap_ps
      let overlap_ps = frac * d_ps
    end
    let p_on = 0 * vdd_now
    let n_on = 0 * vdd_now
  end
  let count = count + 1
end
echo "window_min_d = $&window_min_d"
echo "window_max_d = $&window_max_d"
echo "overlap_ps = $&overlap_ps"
let line = v(xsum.la)
let line_high = line gt vh
meas tran line_frac avg line_high from=$&t_from to=$&t_to
let line_duty_pct = 100 * line_frac
echo "line_duty_pct = $&line_duty_pct"

* DUTY AND SHORTEST HALF-CYCLE AT OUT
* Rises and falls through the mean of out in the window. The shortest half-cycle is the least high or
* low time between them; the duty is the high time over whole periods from the first rise to the last.
let at_out = v(out)
let nmax = floor((t_to - t_from) / (2e-12 * d_ps)) + 2
let rises = vector(nmax)
let falls = vector(nmax)
let n = 0
let k = 1
while k <= nmax
  let tr = -1
  let tf = -1
  meas tran tr when at_out=$&out_mid rise=$&k td=$&t_from
  if tr < 0
    break
  end
  meas tran tf when at_out=$&out_mid fall=1 td=$&tr
  if (tf < 0) or (tf > t_to)
    break
  end
  let rises[n] = tr
  let falls[n] = tf
  let n = n + 1
  let k = k + 1
end
let min_half = 1
let high_sum = 0
let i = 0
while i < n - 1
  let high = falls[i] - rises[i]
  let low = rises[i+1] - falls[i]
  if high < min_half
    let min_half = high
  end
  if low < min_half
    let min_half = low
  end
  let high_sum = high_sum + high
  let i = i + 1
end
if n > 1
  let out_duty_pct = 100 * high_sum / (rises[n-1] - rises[0])
  let out_min_half_ps = 1e12 * min_half
else
  let out_duty_pct = 0
  let out_min_half_ps = 0
end
echo "out_duty_pct = $&out_duty_pct"
echo "out_min_half_ps = $&out_min_half_ps"
echo "out_periods = $&n"
let out_min_half_d = out_min_half_ps / d_ps
echo "out_min_half_d = $&out_min_half_d"
.endc
.end
