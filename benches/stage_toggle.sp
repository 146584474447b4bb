counter stage toggling at the 4.5 GHz ring rate, clocked by the ring through the clock buffer
.option klu
.param code=20
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}

.include spice/ring.sp
.include spice/delay_cell.sp
.include spice/combiner.sp
.include spice/clock_buffer.sp
.include spice/phase_load.sp
.include spice/tspc_dff.sp
.include spice/counter.sp

* SUPPLY
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* RUN AND CODE, CHIP INPUTS
* The counter's reset follows run_b, as it does behind the pulse control.
vrun run_in 0 pwl(0 0 1n 0 1.1n {vdd})
vrun_b run_b_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbuf_run run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xbuf_run_b run_b_in 0 0 vdd vdd run_b sky130_fd_sc_hd__buf_2
vc0 code_in0 0 {vdd*b0}
vc1 code_in1 0 {vdd*b1}
vc2 code_in2 0 {vdd*b2}
vc3 code_in3 0 {vdd*b3}
vc4 code_in4 0 {vdd*b4}
vc5 code_in5 0 {vdd*b5}
xbuf_c0 code_in0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf_c1 code_in1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf_c2 code_in2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf_c3 code_in3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf_c4 code_in4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf_c5 code_in5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2

* RING, ITS LOADS AND THE CLOCK BUFFER
xring run run_b c0 c1 c2 c3 c4 c5 pa pb pc vdd 0 ring
xcombiner pa pb pc la lb lc vdd 0 combiner
xclock pa ck ck_b vdd 0 clock_buffer
xdummy_b pb vdd 0 phase_load
xdummy_c pc vdd 0 phase_load

* COUNTER, BIT 0 UNDER TEST
xcount ck run_b q0 q1 q2 q3 q0_b q1_b q2_b q3_b vdd 0 counter

.save v(pa) v(ck) v(q0) v(half)

.control
setplot new
set table = $curplot
let ftab = vector(64)*0
let utab = vector(64)*0
let c = 0
while c lt 64
  let s = floor(c/16)
  let utab[c] = 16*(s ge 1) + 16*(s ge 2) + 32*(s ge 3) + (1 + (s ge 2) + 2*(s ge 3))*(c - 16*s)
  let c = c + 1
end
let ft = 4.5
let runs = 0

* PROBES
let probes = vector(2)
let probes[0] = 8
let probes[1] = 32
let i = 0
while i lt 2
  let c = probes[i]
  set cs = "$&c"
  alterparam code = $cs
  reset
  tran 5p 6n
  let vh = v(half)[0]
  meas tran tr2 when v(pa)=$&vh rise=2
  meas tran tr4 when v(pa)=$&vh rise=4
  let f = 3/((tr4 - tr2)/2)*1e-9
  set fs = "$&f"
  set tp = $curplot
  setplot $table
  destroy $tp
  let ftab[c] = $fs
  let runs = runs + 1
  echo "code $cs carrier $fs GHz"
  let i = i + 1
end
let d8 = 1/(2*ftab[8])
let d32 = 1/(2*ftab[32])
let slope = (d32 - d8)/(utab[32] - utab[8])

* SEARCH FOR THE 4.5 GHZ CODE
let ustar = utab[8] + (1/(2*ft) - d8)/slope
let c = 0
let k = 0
while k lt 64
  if utab[k] le ustar
    let c = k
  end
  let k = k + 1
end
let previous = -1
let steps = 0
let searching = 1
while searching gt 0
  if ftab[c] eq 0
    set cs = "$&c"
    alterparam code = $cs
    reset
    tran 5p 6n
    let vh = v(half)[0]
    meas tran tr2 when v(pa)=$&vh rise=2
    meas tran tr4 when v(pa)=$&vh rise=4
    let f = 3/((tr4 - tr2)/2)*1e-9
    set fs = "$&f"
    set tp = $curplot
    setplot $table
    destroy $tp
    let ftab[c] = $fs
    let runs = runs + 1
    echo "code $cs carrier $fs GHz"
  end
  let direction = 1
  if ftab[c] lt ft
    let direction = -1
  end
  let best = c
  if previous ge 0
    if (ftab[previous] - ft)*(ftab[c] - ft) le 0
      let searching = 0
      if abs(ftab[previous] - ft) lt abs(ftab[c] - ft)
        let best = previous
      end
    end
  end
  if (c + direction lt 0) or (c + direction gt 63) or (steps ge 8)
    let searching = 0
  end
  if searching gt 0
    let previous = c
    let c = c + direction
    let steps = steps + 1
  end
end

* SIXTEEN CLOCK EDGES AT THAT CODE
* Edge k toggles q0 if q0 crosses mid-rail once between edge k and edge k + 1.
let carrier = ftab[best]
set carrier_s = "$&carrier"
set runs_s = "$&runs"
set cs = "$&best"
alterparam code = $cs
reset
tran 5p 16n
let vh = v(half)[0]
let missed = 0
let worst = 0
let k = 1
while k le 16
  let kk = k + 2
  let kn = k + 3
  set ks = "$&kk"
  set kns = "$&kn"
  meas tran tedge when v(ck)=$&vh rise=$ks
  meas tran tnext when v(ck)=$&vh rise=$kns
  meas tran crossings_early when v(q0)=$&vh cross=1 td=$&tedge
  let delay = crossings_early - tedge
  if (delay gt 0) and (crossings_early lt tnext)
    if delay gt worst
      let worst = delay
    end
  else
    let missed = missed + 1
  end
  let k = k + 1
end
let worst_ps = worst*1e12
echo "code = $cs"
echo "carrier_ghz = $carrier_s"
echo "worst_clock_to_q_ps = $&worst_ps"
echo "simulations = $runs_s"
echo "missed_toggles = $&missed"
.endc
.end
