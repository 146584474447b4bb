* sum_swing: sum block on the ring's own 4.5 GHz phases, all four slices on
* Duty and shortest half-cycle at the majority node, lo_b and every driver gate and at out, and the
* peak-to-peak swing at the 50 ohm load with all four slices enabled.
.param code=32 t_run=0.3n t_env=4n t_step=0.5n t_len=6n
.include benches/sum_fixture.sp
.control
set targets = ( 4.5e9 )
set search_node = pa
set search_start = ( 4 27 50 )
set search_lead = 2e-9
.endc
.include benches/code_search.sp
.control
* THE PULSE ON THE CODE FOUND
delete all
save v(pa) v(half) v(out) v(load) v(xsum.xcomb.maj) v(xsum.lo_b)
save v(xsum.xslice0.gate_p) v(xsum.xslice0.gate_n) v(xsum.xslice1.gate_p) v(xsum.xslice1.gate_n)
save v(xsum.xslice2.gate_p) v(xsum.xslice2.gate_n) v(xsum.xslice3.gate_p) v(xsum.xslice3.gate_n)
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

* DUTY AND SHORTEST HALF-CYCLE AT EACH NODE
* Rises and falls through the threshold in the window: half the supply for the rail-to-rail nodes,
* its own mean for out. The shortest half-cycle is the least high or low time between them; the duty
* is the high time over whole periods from the first rise to the last.
let maj = v(xsum.xcomb.maj)
let lo_b = v(xsum.lo_b)
let gate_p0 = v(xsum.xslice0.gate_p)
let gate_n0 = v(xsum.xslice0.gate_n)
let gate_p1 = v(xsum.xslice1.gate_p)
let gate_n1 = v(xsum.xslice1.gate_n)
let gate_p2 = v(xsum.xslice2.gate_p)
let gate_n2 = v(xsum.xslice2.gate_n)
let gate_p3 = v(xsum.xslice3.gate_p)
let gate_n3 = v(xsum.xslice3.gate_n)
let at_out = v(out)
let nmax = floor((t_to - t_from) / (2e-12 * d_ps)) + 2
let rises = vector(nmax)
let falls = vector(nmax)
let duties = vector(11)
let halves = vector(11)
let counts = vector(11)
let idx = 0
foreach nd maj lo_b gate_p0 gate_n0 gate_p1 gate_n1 gate_p2 gate_n2 gate_p3 gate_n3 at_out
  let vnode=$nd
  let thr = vh
  if idx > 9
    let thr = out_mid
  end
  let n = 0
  let k = 1
  while k <= nmax
    let tr = -1
    let tf = -1
    meas tran tr when vnode=$&thr rise=$&k td=$&t_from
    if tr < 0
      break
    end
    meas tran tf when vnode=$&thr fall=1 td=$&tr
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
    let duty_pct = 100 * high_sum / (rises[n-1] - rises[0])
    let min_half_ps = 1e12 * min_half
  else
    let duty_pct = 0
    let min_half_ps = 0
  end
  let duties[idx] = duty_pct
  let halves[idx] = min_half_ps
  let counts[idx] = n
  let idx = idx + 1
end
let fig = duties[0]
echo "maj_duty_pct = $&fig"
let fig = halves[0]
echo "maj_min_half_ps = $&fig"
let fig = duties[1]
echo "lo_b_duty_pct = $&fig"
let fig = halves[1]
echo "lo_b_min_half_ps = $&fig"
let fig = duties[2]
echo "gate_p0_duty_pct = $&fig"
let fig = halves[2]
echo "gate_p0_min_half_ps = $&fig"
let fig = duties[3]
echo "gate_n0_duty_pct = $&fig"
let fig = halves[3]
echo "gate_n0_min_half_ps = $&fig"
let fig = duties[4]
echo "gate_p1_duty_pct = $&fig"
let fig = halves[4]
echo "gate_p1_min_half_ps = $&fig"
let fig = duties[5]
echo "gate_n1_duty_pct = $&fig"
let fig = halves[5]
echo "gate_n1_min_half_ps = $&fig"
let fig = duties[6]
echo "gate_p2_duty_pct = $&fig"
let fig = halves[6]
echo "gate_p2_min_half_ps = $&fig"
let fig = duties[7]
echo "gate_n2_duty_pct = $&fig"
let fig = halves[7]
echo "gate_n2_min_half_ps = $&fig"
let fig = duties[8]
echo "gate_p3_duty_pct = $&fig"
let fig = halves[8]
echo "gate_p3_min_half_ps = $&fig"
let fig = duties[9]
echo "gate_n3_duty_pct = $&fig"
let fig = halves[9]
echo "gate_n3_min_half_ps = $&fig"
let fig = duties[10]
echo "out_duty_pct = $&fig"
let fig = halves[10]
echo "out_min_half_ps = $&fig"
let fig = counts[10]
echo "out_periods = $&fig"
let min_half_d = halves[10] / d_ps
echo "out_min_half_d = $&min_half_d"
.endc
.end
