ring oscillator delay versus code, start-up and idle current
.param code=0
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}

.include spice/ring.sp

* SUPPLY
vsup vdd 0 {vdd}
vring vdd vdd_ring 0
vhalf half 0 {vdd/2}

* RUN
vrun run_in 0 pwl(0 0 1n 0 1.1n {vdd})
vrun_b run_b_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbuf_run run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xbuf_run_b run_b_in 0 0 vdd vdd run_b sky130_fd_sc_hd__buf_2

* CODE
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

xdut run run_b c0 c1 c2 c3 c4 c5 pa pb pc vdd_ring 0 ring

* PHASE LOADS
cpa_combiner pa 0 2.5f
cpa_buffer pa 0 2f
cpb_combiner pb 0 2.5f
cpb_buffer pb 0 2f
cpc_combiner pc 0 2.5f
cpc_buffer pc 0 2f

.save v(pa) v(pb) v(pc) v(run) v(half) i(vring) v(xdut.vr) v(xdut.hold)

.control
setplot new
set table = $curplot

* CODE LIST
* The first eight codes are the coarse points, in rising order, with both sides of every
* segment boundary. Entries 8 to 13 are filled in afterwards, two for each target delay.
let coarse = 8
let wanted = vector(14)*0
let wanted[1] = 15
let wanted[2] = 16
let wanted[3] = 31
let wanted[4] = 32
let wanted[5] = 47
let wanted[6] = 48
let wanted[7] = 63
let dtab = vector(14)*0
let utab = vector(14)*0
let targets = vector(3)
let targets[0] = 111
let targets[1] = 125
let targets[2] = 143
let nrun = coarse
let i = 0
let dguess = 200

while i lt nrun
  let c = wanted[i]
  let s = floor(c/16)
  let u = 16*(s ge 1) + 16*(s ge 2) + 32*(s ge 3) + (1 + (s ge 2) + 2*(s ge 3))*(c - 16*s)
  let utab[i] = u
  set cs = "$&c"
  set index = "$&i"

* REPEATED CODE
  let known = -1
  let k = 0
  while k lt i
    if wanted[k] eq c
      let known = k
    end
    let k = k + 1
  end

  if known ge 0
    let dtab[i] = dtab[known]
  else
    if i lt coarse
      let dest = dguess*(1 + 0.045*u)
    else
      let dest = 1.3*targets[floor((i-coarse)/2)]
    end
    let tstop = 3e-9 + 40*dest*1e-12
    set ts = "$&tstop"
    alterparam code = $cs
    reset
    tran 2p $ts

    let vh = v(half)[0]
    meas tran trun when v(run)=$&vh rise=1
    meas tran tpa1 when v(pa)=$&vh rise=1
    meas tran tpc1 when v(pc)=$&vh rise=1 td=$&tpa1
    meas tran tpb1 when v(pb)=$&vh rise=1 td=$&tpc1
    meas tran tpa2 when v(pa)=$&vh rise=2
    meas tran tpa4 when v(pa)=$&vh rise=4
    meas tran tpa7 when v(pa)=$&vh rise=7
    meas tran tpb_fall when v(pb)=$&vh fall=1 td=$&tpa4
    let period = (tpa7 - tpa4)/3
    let d = period*1e12/6
    let duty = (tpb_fall - tpa4)/(period/3)*100
    set ds = "$&d"

    if $index eq 0
      meas tran iidle avg i(vring) from=0.2n to=0.9n
      meas tran thold when v(xdut.hold)=$&vh fall=1
      meas tran tvr when v(xdut.vr)=$&vh*1.8 rise=1
      meas tran pb_release find v(pb) when v(xdut.hold)=$&vh fall=1
      meas tran vr_avg avg v(xdut.vr) from=$&tpa4 to=$&tpa7
      let tpm = thold - 20p
      meas tran pa_held max v(pa) from=$&trun to=$&tpm
      let idle = iidle*1e9
      let first = (tpa1 - trun)*1e12
      let pre = (thold - trun)*1e12
      let vr90 = (tvr - trun)*1e12
      let pbr = pb_release/vh/2
      let e1 = ((tpc1 - tpa1)/(period/3) - 1)*100
      let e2 = ((tpb1 - tpc1)/(period/3) - 1)*100
      let e3 = ((tpa2 - tpb1)/(period/3) - 1)*100
      echo "idle_na = $&idle"
      echo "first_edge_ps = $&first"
      echo "precharge_ps = $&pre"
      echo "vr90_ps = $&vr90"
      echo "pb_at_release = $&pbr"
      echo "pa_held_v = $&pa_held"
      echo "period1_err_pct = $&e1"
      echo "period2_err_pct = $&e2"
      echo "period3_err_pct = $&e3"
      let vr_drop = (1 - vr_avg/(2*vh))*100
      echo "vr_drop_pct = $&vr_drop"
      echo "duty0_pct = $&duty"
    end
    if $index eq 7
      let first = (tpa1 - trun)*1e12
      let e1 = ((tpc1 - tpa1)/(period/3) - 1)*100
      let e2 = ((tpb1 - tpc1)/(period/3) - 1)*100
      let e3 = ((tpa2 - tpb1)/(period/3) - 1)*100
      echo "first_edge63_ps = $&first"
      echo "period1_err63_pct = $&e1"
      echo "period2_err63_pct = $&e2"
      echo "period3_err63_pct = $&e3"
      echo "duty63_pct = $&duty"
    end

    set tp = $curplot
    setplot $table
    destroy $tp
    let dtab[i] = $ds
  end
  if i eq 0
    let dguess = dtab[0]
  end
  let d_code = dtab[i]
  echo "code $cs units $&u d $&d_code"

* TARGET CODES
  if i eq coarse - 1
    let j = 0
    while j lt 3
      let t = targets[j]
      let ustar = -1
      let k = 0
      while k lt coarse - 1
        if (dtab[k] le t) and (dtab[k+1] gt t)
          let ustar = utab[k] + (t - dtab[k])/(dtab[k+1] - dtab[k])*(utab[k+1] - utab[k])
        end
        let k = k + 1
      end
      if ustar lt 0
        if t lt dtab[0]
          let ustar = 0
        else
          let ustar = 123
        end
      end
      let best = 0
      let cc = 0
      while cc lt 63
        let s = floor(cc/16)
        let uc = 16*(s ge 1) + 16*(s ge 2) + 32*(s ge 3) + (1 + (s ge 2) + 2*(s ge 3))*(cc - 16*s)
        if uc le ustar
          let best = cc
        end
        let cc = cc + 1
      end
      let wanted[coarse + 2*j] = best
      let wanted[coarse + 1 + 2*j] = best + 1
      let j = j + 1
    end
    let nrun = coarse + 6
  end
  let i = i + 1
end

* DELAY TABLE
let d0 = dtab[0]
let d15 = dtab[1]
let d16 = dtab[2]
let d31 = dtab[3]
let d32 = dtab[4]
let d47 = dtab[5]
let d48 = dtab[6]
let d63 = dtab[7]
echo "d0_ps = $&d0"
echo "d15_ps = $&d15"
echo "d16_ps = $&d16"
echo "d31_ps = $&d31"
echo "d32_ps = $&d32"
echo "d47_ps = $&d47"
echo "d48_ps = $&d48"
echo "d63_ps = $&d63"
let monotonic = (d16 gt d15) and (d32 gt d31) and (d48 gt d47)
echo "monotonic = $&monotonic"

* STEP AT THE TARGETS
let code_d111 = wanted[coarse]
let d_d111 = dtab[coarse]
let step_d111 = (dtab[coarse + 1] - dtab[coarse])/dtab[coarse]*100
echo "code_d111 = $&code_d111"
echo "d_at_code_d111_ps = $&d_d111"
echo "step_d111_pct = $&step_d111"
let code_d125 = wanted[coarse + 2]
let d_d125 = dtab[coarse + 2]
let step_d125 = (dtab[coarse + 3] - dtab[coarse + 2])/dtab[coarse + 2]*100
echo "code_d125 = $&code_d125"
echo "d_at_code_d125_ps = $&d_d125"
echo "step_d125_pct = $&step_d125"
let code_d143 = wanted[coarse + 4]
let d_d143 = dtab[coarse + 4]
let step_d143 = (dtab[coarse + 5] - dtab[coarse + 4])/dtab[coarse + 4]*100
echo "code_d143 = $&code_d143"
echo "d_at_code_d143_ps = $&d_d143"
echo "step_d143_pct = $&step_d143"
.endc
.end
