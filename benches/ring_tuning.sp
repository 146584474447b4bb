ring tuning at the three centres, ring loaded by the combiner and the clock buffers
.option klu

.include spice/combiner.sp
.include spice/clock_buffer.sp

* SUPPLY
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* RUN AND CODE, CHIP INPUTS
vrun run_in 0 pwl(0 0 1n 0 1.1n {vdd})
vrun_b run_b_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbuf_run run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xbuf_run_b run_b_in 0 0 vdd vdd run_b sky130_fd_sc_hd__buf_2
vc0 code_in0 0 0
vc1 code_in1 0 0
vc2 code_in2 0 0
vc3 code_in3 0 0
vc4 code_in4 0 0
vc5 code_in5 0 0
xbuf_c0 code_in0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf_c1 code_in1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf_c2 code_in2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf_c3 code_in3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf_c4 code_in4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf_c5 code_in5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2

xdut run run_b c0 c1 c2 c3 c4 c5 pa pb pc vdd 0 ring

* NEXT STAGES
xcombiner pa pb pc la lb lc vdd 0 combiner
xclock pa ck ck_b vdd 0 clock_buffer
xdummy_b pb dummy_b_ck dummy_b_ck_b vdd 0 clock_buffer
xdummy_c pc dummy_c_ck dummy_c_ck_b vdd 0 clock_buffer

.save v(pa) v(half)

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
let targets = vector(3)
let targets[0] = 4.5
let targets[1] = 4.0
let targets[2] = 3.5
let chosen = vector(3)*0
let errors = vector(3)*0
let steps_pct = vector(3)*0
let runs = 0
let supply = 0

* CODE 0
* Every run moves the code pins with alter and measures two ring periods after the first
* rising edge of pa, in a transient of about four and a half expected ring periods.
let c = 0
let tstop = 6e-9
let level = supply
let v = level*(floor(c/1) - 2*floor(c/2))
alter vc0 dc = $&v
let v = level*(floor(c/2) - 2*floor(c/4))
alter vc1 dc = $&v
let v = level*(floor(c/4) - 2*floor(c/8))
alter vc2 dc = $&v
let v = level*(floor(c/8) - 2*floor(c/16))
alter vc3 dc = $&v
let v = level*(floor(c/16) - 2*floor(c/32))
alter vc4 dc = $&v
let v = level*(floor(c/32) - 2*floor(c/64))
alter vc5 dc = $&v
set ts = "$&tstop"
tran 5p $ts
let vh = v(half)[0]
let tr2 = 0
let tr4 = 0
meas tran tr2 when v(pa)=$&vh rise=2
meas tran tr4 when v(pa)=$&vh rise=4
let f = 0.001
if tr4 gt tr2
  let f = 3/((tr4 - tr2)/2)*1e-9
end
set fs = "$&f"
set vs = "$&vh"
set tp = $curplot
setplot $table
destroy $tp
let ftab[c] = $fs
let supply = 2*$vs
let runs = runs + 1
echo "code $&c carrier $fs GHz"

* CODE 63
* The delay at code 63 is up to about four times that at code 0 (slow corners, cap high).
let c = 63
let tstop = 1.5e-9 + 4.5*5*3/ftab[0]*1e-9
let level = supply
let v = level*(floor(c/1) - 2*floor(c/2))
alter vc0 dc = $&v
let v = level*(floor(c/2) - 2*floor(c/4))
alter vc1 dc = $&v
let v = level*(floor(c/4) - 2*floor(c/8))
alter vc2 dc = $&v
let v = level*(floor(c/8) - 2*floor(c/16))
alter vc3 dc = $&v
let v = level*(floor(c/16) - 2*floor(c/32))
alter vc4 dc = $&v
let v = level*(floor(c/32) - 2*floor(c/64))
alter vc5 dc = $&v
set ts = "$&tstop"
tran 5p $ts
let vh = v(half)[0]
let tr2 = 0
let tr4 = 0
meas tran tr2 when v(pa)=$&vh rise=2
meas tran tr4 when v(pa)=$&vh rise=4
let f = 0.001
if tr4 gt tr2
  let f = 3/((tr4 - tr2)/2)*1e-9
end
set fs = "$&f"
set vs = "$&vh"
set tp = $curplot
setplot $table
destroy $tp
let ftab[c] = $fs
let supply = 2*$vs
let runs = runs + 1
echo "code $&c carrier $fs GHz"
let d0 = 1/(2*ftab[0])
let d63 = 1/(2*ftab[63])
let slope = (d63 - d0)/utab[63]

* SEARCH AT EACH CENTRE
* Steps one code at a time from the predicted code until the carrier crosses the target,
* then keeps the nearer of the two codes.
let j = 0
while j lt 3
  let ft = targets[j]
  let ustar = (1/(2*ft) - d0)/slope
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
      let tstop = 1.5e-9 + 4.5*1.1*3/ft*1e-9
      let level = supply
      let v = level*(floor(c/1) - 2*floor(c/2))
      alter vc0 dc = $&v
      let v = level*(floor(c/2) - 2*floor(c/4))
      alter vc1 dc = $&v
      let v = level*(floor(c/4) - 2*floor(c/8))
      alter vc2 dc = $&v
      let v = level*(floor(c/8) - 2*floor(c/16))
      alter vc3 dc = $&v
      let v = level*(floor(c/16) - 2*floor(c/32))
      alter vc4 dc = $&v
      let v = level*(floor(c/32) - 2*floor(c/64))
      alter vc5 dc = $&v
      set ts = "$&tstop"
      tran 5p $ts
      let vh = v(half)[0]
      let tr2 = 0
      let tr4 = 0
      meas tran tr2 when v(pa)=$&vh rise=2
      meas tran tr4 when v(pa)=$&vh rise=4
      let f = 0.001
      if tr4 gt tr2
        let f = 3/((tr4 - tr2)/2)*1e-9
      end
      set fs = "$&f"
      set vs = "$&vh"
      set tp = $curplot
      setplot $table
      destroy $tp
      let ftab[c] = $fs
      let supply = 2*$vs
      let runs = runs + 1
      echo "code $&c carrier $fs GHz"
    end
    let direction = 1
    if ftab[c] lt ft
      let direction = -1
    end
    let best = c
    if previous ge 0
      if (ftab[previous] - ft)*(ftab[c] - ft) le 0
        let searching = 0
        let steps_pct[j] = abs(ftab[previous] - ftab[c])/ft*100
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
  let chosen[j] = best
  let errors[j] = (ftab[best] - ft)/ft*100
  let j = j + 1
end

* FIGURES
let worst = errors[0]
if abs(errors[1]) gt abs(worst)
  let worst = errors[1]
end
if abs(errors[2]) gt abs(worst)
  let worst = errors[2]
end
let step = steps_pct[0]
if steps_pct[1] gt step
  let step = steps_pct[1]
end
if steps_pct[2] gt step
  let step = steps_pct[2]
end
let code_4g5 = chosen[0]
let code_4g0 = chosen[1]
let code_3g5 = chosen[2]
let error_4g5 = errors[0]
let error_4g0 = errors[1]
let error_3g5 = errors[2]
let carrier_code0 = ftab[0]
let carrier_code63 = ftab[63]
let d_code0 = d0*1e3
let d_code63 = d63*1e3
echo "code_4g5 = $&code_4g5"
echo "error_4g5_pct = $&error_4g5"
echo "code_4g0 = $&code_4g0"
echo "error_4g0_pct = $&error_4g0"
echo "code_3g5 = $&code_3g5"
echo "error_3g5_pct = $&error_3g5"
echo "carrier_code0_ghz = $&carrier_code0"
echo "d_code0_ps = $&d_code0"
echo "carrier_code63_ghz = $&carrier_code63"
echo "d_code63_ps = $&d_code63"
echo "code_step_pct = $&step"
echo "simulations = $&runs"
echo "centre_error_pct = $&worst"
.endc
.end
