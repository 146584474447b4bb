* slice: envelope arrival swept across one carrier period, shortest half-cycle at out
* All four envelopes rise together at t_env and fall together 2 ns later, on the ring's own 4.5 GHz
* phases. t_env moves in six steps across one carrier period; each step prints the shortest
* half-cycle at out from the rise of the envelopes to 0.6 ns after their fall, so a runt at either
* end shows. An edge counts once out has passed its idle level by 50 mV, timed at its last crossing of
* that level.
.param code=32 t_run=0.3n t_env=3n t_step=0 t_len=2n
.control
set target = 4.5e9
save v(out) v(half) v(pa)
.endc
.include benches/sum_fixture.sp
.include benches/sum_search.sp
.control
* Loop state lives in string variables, because every tran starts a new plot and leaves the
* vectors of the last one behind. (A dollar sign after a space is read as a comment, hence kv=$kstep.)
alterparam code=$code
set kstep = 0
set dval = 0
set worst = 1
set worst_at = -1
repeat 6
  let kv=$kstep
  let dv=$dval
  let te = 3e-9 + kv*dv/3
  set te = "$&te"
  alterparam t_env=$te
  reset
  tran 2p 6.2n
  let kv=$kstep
  let dv=$dval
  let tev=$te
  if kv eq 0
    let vh = v(half)[0]
    meas tran ring_a when v(pa)=$&vh rise=2
    meas tran ring_b when v(pa)=$&vh rise=5
    let dv = (ring_b - ring_a) / 18
    set dval = "$&dv"
    let d_ps = 1e12 * dv
    echo "d_ps = $&d_ps"
  end
  let t_from = tev - 0.3e-9
  let t_to = tev + 2e-9 + 0.6e-9
  let t_idle = tev - 0.1e-9
  meas tran idle avg v(out) from=1.5e-9 to=$&t_idle
  let tv = time
  let vo = v(out)
  let count = length(tv)
  let hyst = 0.05
  let i = 1
  let state = 0
  let t_cross = 0
  let t_edge = 0
  let min_half = 1
  let edges = 0
  while i < count
    if tv[i] > t_from
      if tv[i] > t_to
        break
      end
      let below = vo[i-1] - idle
      let here = vo[i] - idle
      if below * here < 0
        let t_cross = tv[i-1] + (tv[i] - tv[i-1]) * below / (below - here)
      end
      if here > hyst
        if state < 1
          if state < 0
            if t_cross - t_edge < min_half
              let min_half = t_cross - t_edge
            end
          end
          let t_edge = t_cross
          let state = 1
          let edges = edges + 1
        end
      end
      if here < -hyst
        if state > -1
          if state > 0
            if t_cross - t_edge < min_half
              let min_half = t_cross - t_edge
            end
          end
          let t_edge = t_cross
          let state = -1
          let edges = edges + 1
        end
      end
    end
    let i = i + 1
  end
  let min_half_ps = 1e12 * min_half
  let shift_ps = 1e12 * kv * dv / 3
  echo "shift_ps_step$kstep = $&shift_ps"
  echo "edges_step$kstep = $&edges"
  echo "min_half_ps_step$kstep = $&min_half_ps"
  let wv=$worst
  if min_half < wv
    set worst = "$&min_half"
    set worst_at = "$kstep"
  end
  let kn = kv + 1
  set kstep = "$&kn"
end
let wv=$worst
let dv=$dval
let worst_min_half_ps = 1e12 * wv
let worst_min_half_d = wv / dv
echo "worst_min_half_ps = $&worst_min_half_ps"
echo "worst_min_half_d = $&worst_min_half_d"
echo "worst_step = $worst_at"
.endc
.end
