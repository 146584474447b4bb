envelope and counter on the ring's own phase
.param code=4 start=1 stop=3 t_trig=1.5n t_probe=20n probe_rise=1
.include spice/ring.sp
.include spice/counter_stage.sp
.include spice/counter.sp
.include spice/envelope.sp

* SUPPLY
vsupply vdd 0 {vdd}

* CHIP INPUTS THROUGH KIT BUFFERS
* pd is held for the first 0.5 ns so that the run flop starts cleared.
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vtrig trig_src 0 pwl(0 0 {t_trig} 0 {t_trig+100p} {vdd})
vtx_en tx_en_src 0 {vdd}
vprebias prebias_src 0 0
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_trig trig_src 0 0 vdd vdd trig sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_src 0 0 vdd vdd tx_en sky130_fd_sc_hd__buf_2
xbuf_prebias prebias_src 0 0 vdd vdd prebias sky130_fd_sc_hd__buf_2

* CODE, START AND STOP PINS
vcode0 code0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
vstart0 start0_src 0 {vdd*(floor(start/1)-2*floor(start/2))}
vstart1 start1_src 0 {vdd*(floor(start/2)-2*floor(start/4))}
vstart2 start2_src 0 {vdd*(floor(start/4)-2*floor(start/8))}
vstart3 start3_src 0 {vdd*(floor(start/8)-2*floor(start/16))}
vstop0 stop0_src 0 {vdd*(floor(stop/1)-2*floor(stop/2))}
vstop1 stop1_src 0 {vdd*(floor(stop/2)-2*floor(stop/4))}
vstop2 stop2_src 0 {vdd*(floor(stop/4)-2*floor(stop/8))}
vstop3 stop3_src 0 {vdd*(floor(stop/8)-2*floor(stop/16))}
xbuf_code0 code0_src 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_src 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_src 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_src 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code4 code4_src 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code5 code5_src 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf_start0 start0_src 0 0 vdd vdd start0 sky130_fd_sc_hd__buf_2
xbuf_start1 start1_src 0 0 vdd vdd start1 sky130_fd_sc_hd__buf_2
xbuf_start2 start2_src 0 0 vdd vdd start2 sky130_fd_sc_hd__buf_2
xbuf_start3 start3_src 0 0 vdd vdd start3 sky130_fd_sc_hd__buf_2
xbuf_stop0 stop0_src 0 0 vdd vdd stop0 sky130_fd_sc_hd__buf_2
xbuf_stop1 stop1_src 0 0 vdd vdd stop1 sky130_fd_sc_hd__buf_2
xbuf_stop2 stop2_src 0 0 vdd vdd stop2 sky130_fd_sc_hd__buf_2
xbuf_stop3 stop3_src 0 0 vdd vdd stop3 sky130_fd_sc_hd__buf_2

* CONTROL, RING AND CLOCK BUFFERS
xctl trig tx_en pd prebias done run run_b rst oe oe_b vdd 0 pulse_ctl
xring run run_b code0 code1 code2 code3 code4 code5 pa pb pc vdd 0 ring
xclock pa ck ck_b vdd 0 clock_buffer
xdummy_b pb vdd 0 phase_load
xdummy_c pc vdd 0 phase_load

* COUNTER AND ENVELOPE
xcount ck rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b vdd 0 counter
xdut ck ck_b rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b
+ start0 start1 start2 start3 stop0 stop1 stop2 stop3
+ env0 env1 env2 env3 env0_b env1_b env2_b env3_b done vdd 0 envelope

* SETUP PROBES
* A spare tspc_dff and tspc_dffn on the real ck, fed from a kit buffer, give the setup times of the
* flops' d input and of the rising-edge flop's first stage. The d edge lands t_probe after zero.
vprobe probe_src 0 pwl(0 {vdd*(1-probe_rise)} {t_probe} {vdd*(1-probe_rise)} {t_probe+100p} {vdd*probe_rise})
xbuf_probe probe_src 0 0 vdd vdd probe_d sky130_fd_sc_hd__buf_2
xprobe probe_d ck rst probe_q probe_q_b vdd 0 tspc_dff
xprobe_n probe_d ck rst probe_n_q vdd 0 tspc_dffn
cprobe_q probe_q 0 5f
cprobe_n_q probe_n_q 0 5f

* COMBINER PHASE INPUTS
xcombiner_na pa_b pa 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcombiner_pa pa_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcombiner_nb pb_b pb 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcombiner_pb pb_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcombiner_nc pc_b pc 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcombiner_pc pc_b pc vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
cpa_b pa_b 0 5f
cpb_b pb_b 0 5f
cpc_b pc_b 0 5f

* LOADS
* Each envelope pair stands for one slice latch pair, about 4 fF a side, and oe for the output
* pair's switch gates.
cenv0 env0 0 4f
cenv1 env1 0 4f
cenv2 env2 0 4f
cenv3 env3 0 4f
cenv0_b env0_b 0 4f
cenv1_b env1_b 0 4f
cenv2_b env2_b 0 4f
cenv3_b env3_b 0 4f
coe oe 0 13f
coe_b oe_b 0 50f
cw_ck ck 0 8f $ estimated wire load
cw_ck_b ck_b 0 4f $ estimated wire load
cw_rst rst 0 8f $ estimated wire load
cw_run run 0 3f $ estimated wire load
cw_run_b run_b 0 5f $ estimated wire load
cw_oe oe 0 4f $ estimated wire load
cw_oe_b oe_b 0 4f $ estimated wire load
cw_env0 env0 0 6f $ estimated wire load
cw_env1 env1 0 6f $ estimated wire load
cw_env2 env2 0 6f $ estimated wire load
cw_env3 env3 0 6f $ estimated wire load
cw_env0_b env0_b 0 6f $ estimated wire load
cw_env1_b env1_b 0 6f $ estimated wire load
cw_env2_b env2_b 0 6f $ estimated wire load
cw_env3_b env3_b 0 6f $ estimated wire load
cw_done done 0 2f $ estimated wire load

.save v(vdd) v(pa) v(ck) v(ck_b) v(env0) v(env1) v(env2) v(env3) v(done) v(probe_d) v(probe_q) v(probe_n_q) v(xprobe.stage1)
.save v(xdut.start_equal_d0) v(xdut.start_equal_d1) v(xdut.start_equal_d2) v(xdut.start_equal_d3)
.save v(xdut.stop_equal_d0) v(xdut.stop_equal_d1) v(xdut.stop_equal_d2) v(xdut.stop_equal_d3)
.save v(xdut.start_hit_s1) v(xdut.stop_match_b) v(xdut.env0_s1) v(xdut.done_next)
.save v(xdut.start_equal0) v(xdut.start_equal1) v(xdut.start_equal2) v(xdut.start_equal3) v(xdut.first)
.save v(xdut.start_hit) v(xdut.stop_hit_b)
.save v(xcount.xbit0.toggle) v(xcount.xbit1.toggle) v(xcount.xbit2.toggle) v(xcount.xbit3.toggle)
.save v(xcount.next2) v(xcount.next3)

.control
let budget_ps = 300
let hop_budget_ps = 250
let target = 3 / 4.5e9

* CODE SEARCH ON THE RING PERIOD
* The search starts from the code that the corner's delay table predicts, jumps by the measured
* error at about 3% of the period a code, then steps by one code until the target is bracketed.
reset
tran 20p 6n
let corner_vdd = v(vdd)[0]
let guess = 5
if corner_vdd > 1.7
  let guess = 23
end
if corner_vdd > 1.9
  let guess = 47
end
set code_now = "$&guess"
set best_code = -1
set best_miss = 1
set code_fast = -1
set code_slow = -1
setplot const
let step = 0
while step < 10
  alterparam code = $code_now
  reset
  tran 20p 6n
  let half = v(vdd)[0] / 2
  let ring_a = -1
  let ring_b = -1
  meas tran ring_a when v(pa)=$&half rise=2
  meas tran ring_b when v(pa)=$&half rise=4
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
alterparam code = $best_code

* CLOCK REFERENCE AT THE PRODUCT SETTING
alterparam start = 1
alterparam stop = 3
reset
tran 20p 7n
let half = v(vdd)[0] / 2
let edge3 = -1
let edge4 = -1
let edge3_fall = -1
meas tran edge3 when v(ck)=$&half rise=3
meas tran edge4 when v(ck)=$&half rise=4
meas tran edge3_fall when v(ck)=$&half fall=1 td=$&edge3
set edge3 = "$&edge3"
set edge3_fall = "$&edge3_fall"
let count_time = edge4 - edge3
set count_time = "$&count_time"
let count_ps = (edge4 - edge3) * 1e12
echo "count_ps = $&count_ps"

* SETUP OF THE TSPC FLOP
* The probe's d edge is moved against the third rising ck edge by halving. For each direction of
* d, setup is the shortest d lead that the flop still takes, and the first-stage setup the lead of
* the stage 1 crossing that answers that d edge. Stage 1 falls for a rising d.
foreach rising 1 0
  alterparam probe_rise = $rising
  set lead_lo = -200e-12
  set lead_hi = 400e-12
  set taken_d = 1
  set taken_s1 = 1
  repeat 7
    let lead = ($lead_lo + $lead_hi) / 2
    let t_edge = $edge3 - lead - 120e-12
    set lead = "$&lead"
    set t_edge = "$&t_edge"
    alterparam t_probe = $t_edge
    reset
    tran 20p 6n
    let half = v(vdd)[0] / 2
    let d_cross = -1
    meas tran d_cross when v(probe_d)=$&half cross=1
    let n = length(time)
    let v_now = v(xprobe.stage1)[1,n-1]
    let v_before = v(xprobe.stage1)[0,n-2]
    let stage1_at = time[0,n-2] + (half - v_before) * (time[1,n-1] - time[0,n-2]) / (v_now - v_before + (v_now eq v_before))
    let stage1_any = ((v_now gt half) * (v_before le half)) + ((v_now le half) * (v_before gt half))
    let after_d = stage1_any * (stage1_at gt d_cross)
    let s1_cross = vecmin(after_d * stage1_at + (1 - after_d))
    let check = $edge3 + 300e-12
    let q_after = -1
    meas tran q_after find v(probe_q) at=$&check
    let taken = (q_after gt half) eq ($rising eq 1)
    if taken
      set lead_hi = $lead
      let lead_d = $edge3 - d_cross
      let lead_s1 = $edge3 - s1_cross
      set taken_d = "$&lead_d"
      set taken_s1 = "$&lead_s1"
    else
      set lead_lo = $lead
    end
  end
  if $rising = 1
    set setup_up = $taken_d
    set s1_setup_down = $taken_s1
  else
    set setup_down = $taken_d
    set s1_setup_up = $taken_s1
  end
end
foreach rising 1 0
  alterparam probe_rise = $rising
  set lead_lo = -200e-12
  set lead_hi = 400e-12
  set taken_d = 1
  repeat 7
    let lead = ($lead_lo + $lead_hi) / 2
    let t_edge = $edge3_fall - lead - 120e-12
    set lead = "$&lead"
    set t_edge = "$&t_edge"
    alterparam t_probe = $t_edge
    reset
    tran 20p 6n
    let half = v(vdd)[0] / 2
    let d_cross = -1
    meas tran d_cross when v(probe_d)=$&half cross=1
    let check = $edge3_fall + 300e-12
    let q_after = -1
    meas tran q_after find v(probe_n_q) at=$&check
    let taken = (q_after gt half) eq ($rising eq 1)
    if taken
      set lead_hi = $lead
      let lead_d = $edge3_fall - d_cross
      set taken_d = "$&lead_d"
    else
      set lead_lo = $lead
    end
  end
  if $rising = 1
    set setup_n_up = $taken_d
  else
    set setup_n_down = $taken_d
  end
end
let falling_setup_rise_ps = $setup_n_up * 1e12
let falling_setup_fall_ps = $setup_n_down * 1e12
echo "falling_setup_rise_ps = $&falling_setup_rise_ps"
echo "falling_setup_fall_ps = $&falling_setup_fall_ps"
alterparam t_probe = 20n
let setup_rise_ps = $setup_up * 1e12
let setup_fall_ps = $setup_down * 1e12
let stage1_setup_rise_ps = $s1_setup_up * 1e12
let stage1_setup_fall_ps = $s1_setup_down * 1e12
echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "stage1_setup_rise_ps = $&stage1_setup_rise_ps"
echo "stage1_setup_fall_ps = $&stage1_setup_fall_ps"

* SETTINGS
* Start = 1 to 10 with Stop = Start + 2, then the start-up bench's test setting Start = 1, Stop = 12.
* Worst figures are kept in the const plot, where assignments from every run land. Crossings are
* found on the vectors themselves, so no measurement can fail where the ring has stopped.
set case_starts = ( 1 2 3 4 5 6 7 8 9 10 1 )
set case_stops = ( 3 4 5 6 7 8 9 10 11 12 12 )
set paths = ( xcount.xbit0.toggle xcount.xbit1.toggle xcount.xbit2.toggle xcount.xbit3.toggle xcount.next2 xcount.next3 xdut.start_equal_d0 xdut.start_equal_d1 xdut.start_equal_d2 xdut.start_equal_d3 xdut.stop_equal_d0 xdut.stop_equal_d1 xdut.stop_equal_d2 xdut.stop_equal_d3 xdut.stop_match_b )
setplot const
let path_worst = vector(17) * 0
let done_worst = 0
let hop_worst = vector(3) * 0
let tally = vector(3) * 0
let tally[1] = 1
let case = 1
while case <= 11
  set case_start = "$case_starts[$&case]"
  set case_stop = "$case_stops[$&case]"
  alterparam start = $case_start
  alterparam stop = $case_stop
  let t_end = 1.5e-9 + 1.6e-9 + ($case_stop + 3) * $count_time
  reset
  tran 20p $&t_end
  let half = v(vdd)[0] / 2
  let n = length(time)
  let t_now = time[1,n-1]
  let t_before = time[0,n-2]

* CLOCK EDGES
  let v_now = v(ck)[1,n-1]
  let v_before = v(ck)[0,n-2]
  let ck_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
  let ck_up = (v_now gt half) * (v_before le half)
  let ck_down = (v_now le half) * (v_before gt half)
  let v_now = v(env0)[1,n-1]
  let v_before = v(env0)[0,n-2]
  let env0_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
  let env0_up = (v_now gt half) * (v_before le half)
  let env0_down = (v_now le half) * (v_before gt half)
  let v_now = v(env1)[1,n-1]
  let v_before = v(env1)[0,n-2]
  let env1_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
  let env1_up = (v_now gt half) * (v_before le half)
  let env1_down = (v_now le half) * (v_before gt half)
  let v_now = v(env2)[1,n-1]
  let v_before = v(env2)[0,n-2]
  let env2_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
  let env2_up = (v_now gt half) * (v_before le half)
  let env2_down = (v_now le half) * (v_before gt half)
  let v_now = v(env3)[1,n-1]
  let v_before = v(env3)[0,n-2]
  let env3_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
  let env3_up = (v_now gt half) * (v_before le half)
  let env3_down = (v_now le half) * (v_before gt half)
  let v_now = v(done)[1,n-1]
  let v_before = v(done)[0,n-2]
  let done_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
  let done_up = (v_now gt half) * (v_before le half)
  let done_down = (v_now le half) * (v_before gt half)
  let v_now = v(ck_b)[1,n-1]
  let v_before = v(ck_b)[0,n-2]
  let ck_b_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
  let ck_b_up = (v_now gt half) * (v_before le half)
  let rise = vector(40) * 0
  let fall = vector(40) * 0
  let ck_b_rise = vector(40) * 0
  let edges = 0
  let after = 0
  let k = 1
  while k < 40
    let pick = ck_up * (ck_at gt after)
    let t_rise = vecmin(pick * ck_at + (1 - pick))
    if t_rise < 1
      let pick = ck_down * (ck_at gt t_rise)
      let fall[k] = vecmin(pick * ck_at + (1 - pick))
      let pick = ck_b_up * (ck_b_at gt t_rise)
      let ck_b_rise[k] = vecmin(pick * ck_b_at + (1 - pick))
      let rise[k] = t_rise
      let edges = k
      let after = t_rise
    end
    let k = k + 1
  end
  let count = (rise[edges] - rise[1]) / (edges - 1)

* ENVELOPE EDGES AGAINST THEIR HALF-COUNTS
* ENV0 moves at the rising edge where q leaves Start or Stop, ENV1 to ENV3 half a count apart,
* and done rises with the ENV3 clear.
  let e_start = $case_start + 1
  let e_stop = $case_stop + 1
  let opens = vector(9)
  let closes = vector(9)
  let opens[0] = rise[e_start]
  let closes[0] = fall[e_start]
  let opens[1] = fall[e_start]
  let closes[1] = rise[e_start + 1]
  let opens[2] = rise[e_start + 1]
  let closes[2] = fall[e_start + 1]
  let opens[3] = fall[e_start + 1]
  let closes[3] = rise[e_start + 2]
  let opens[4] = rise[e_stop]
  let closes[4] = fall[e_stop]
  let opens[5] = fall[e_stop]
  let closes[5] = rise[e_stop + 1]
  let opens[6] = rise[e_stop + 1]
  let closes[6] = fall[e_stop + 1]
  let opens[7] = fall[e_stop + 1]
  let closes[7] = rise[e_stop + 2]
  let opens[8] = fall[e_stop + 1]
  let closes[8] = rise[e_stop + 2]
  let lands = vector(9)
  let lands[0] = vecmin(env0_up * env0_at + (1 - env0_up))
  let lands[1] = vecmin(env1_up * env1_at + (1 - env1_up))
  let lands[2] = vecmin(env2_up * env2_at + (1 - env2_up))
  let lands[3] = vecmin(env3_up * env3_at + (1 - env3_up))
  let lands[4] = vecmin(env0_down * env0_at + (1 - env0_down))
  let lands[5] = vecmin(env1_down * env1_at + (1 - env1_down))
  let lands[6] = vecmin(env2_down * env2_at + (1 - env2_down))
  let lands[7] = vecmin(env3_down * env3_at + (1 - env3_down))
  let lands[8] = vecmin(done_up * done_at + (1 - done_up))
  let case_margin = 1
  let j = 0
  while j < 9
    let margin = lands[j] - opens[j]
    if closes[j] - lands[j] < margin
      let margin = closes[j] - lands[j]
    end
    if (opens[j] = 0) or (closes[j] = 0)
      let margin = -1
    end
    if margin < 0
      let tally[2 * (j gt 7)] = tally[2 * (j gt 7)] + 1
    end
    if (j < 8) and (margin < case_margin)
      let case_margin = margin
    end
    let j = j + 1
  end
  if case_margin < tally[1]
    let tally[1] = case_margin
  end
  let case_margin_ps = case_margin * 1e12
  let done_ps = (lands[8] - lands[7]) * 1e12
  let count_ps = count * 1e12
  let counts = (lands - rise[1]) / count
  echo "case start $case_start stop $case_stop: count $&count_ps ps, worst edge margin $&case_margin_ps ps, done $&done_ps ps after the ENV3 clear"
  echo "  edges in counts from the first rising ck edge: $&counts"

* RING-RATE PATHS
* A tspc_dff input's delay is its last rising or falling crossing in a count, from the rising edge
* that opens the count, plus the setup of that direction.
  let index = 0
  foreach node $paths
    let v_now = v($node)[1,n-1]
    let v_before = v($node)[0,n-2]
    let node_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
    let node_up = (v_now gt half) * (v_before le half)
    let node_down = (v_now le half) * (v_before gt half)
    let k = 1
    while k < edges
      let inside = (node_at gt rise[k]) * (node_at lt rise[k + 1])
      let last_up = vecmax(node_up * inside * node_at)
      let last_down = vecmax(node_down * inside * node_at)
      if last_up > 0
        let delay = last_up - rise[k] + $setup_up
        if delay > path_worst[index]
          let path_worst[index] = delay
        end
      end
      if last_down > 0
        let delay = last_down - rise[k] + $setup_down
        if delay > path_worst[index]
          let path_worst[index] = delay
        end
      end
      let k = k + 1
    end
    let index = index + 1
  end

* FLOPS THAT HOLD THEIR OWN GATE
* A falling first stage is a data path. A rising one waits for ck to fall, so its gate delay is
* taken from the later of ck falling and the last input edge, and added to that input's arrival.
  let index = 15
  while index < 17
    let input_last = vector(edges + 1) * 0
    if index = 15
      set inputs = ( xdut.start_equal0 xdut.start_equal1 xdut.start_equal2 xdut.start_equal3 xdut.first )
      set stage1 = xdut.start_hit_s1
    else
      set inputs = ( xdut.start_hit env0 xdut.stop_hit_b )
      set stage1 = xdut.env0_s1
    end
    foreach node $inputs
      let v_now = v($node)[1,n-1]
      let v_before = v($node)[0,n-2]
      let node_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
      let node_any = ((v_now gt half) * (v_before le half)) + ((v_now le half) * (v_before gt half))
      let k = 1
      while k < edges
        let inside = (node_at gt rise[k]) * (node_at lt rise[k + 1])
        let latest = vecmax(node_any * inside * node_at)
        if latest > input_last[k]
          let input_last[k] = latest
        end
        let k = k + 1
      end
    end
    let v_now = v($stage1)[1,n-1]
    let v_before = v($stage1)[0,n-2]
    let node_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
    let node_up = (v_now gt half) * (v_before le half)
    let node_down = (v_now le half) * (v_before gt half)
    let k = 1
    while k < edges
      let inside = (node_at gt rise[k]) * (node_at lt rise[k + 1])
      let last_up = vecmax(node_up * inside * node_at)
      let last_down = vecmax(node_down * inside * node_at)
      if last_down > 0
        let delay = last_down - rise[k] + $s1_setup_down
        if delay > path_worst[index]
          let path_worst[index] = delay
        end
      end
      if last_up > 0
        let launch = input_last[k]
        if launch = 0
          let launch = rise[k]
        end
        let gate_start = launch
        if fall[k] > launch
          let gate_start = fall[k]
        end
        let delay = launch - rise[k] + last_up - gate_start + $s1_setup_up
        if delay > path_worst[index]
          let path_worst[index] = delay
        end
      end
      let k = k + 1
    end
    let index = index + 1
  end

* DONE
* done_next is taken by the falling-edge flop, so its arrival is counted from the falling edge
* that opens the count, and the larger setup of tspc_dffn is added with the figures.
  let v_now = v(xdut.done_next)[1,n-1]
  let v_before = v(xdut.done_next)[0,n-2]
  let node_at = t_before + (half - v_before) * (t_now - t_before) / (v_now - v_before + (v_now eq v_before))
  let node_any = ((v_now gt half) * (v_before le half)) + ((v_now le half) * (v_before gt half))
  let k = 1
  while k < edges - 1
    let inside = (node_at gt fall[k]) * (node_at lt fall[k + 1])
    let latest = vecmax(node_any * inside * node_at)
    if latest - fall[k] > done_worst
      let done_worst = latest - fall[k]
    end
    let k = k + 1
  end

* HALF-COUNT HOPS
* Launch edge to the next delay-line latch's input, plus the shortfall of the edge that opens that
* latch against half a count. A latch open while ck is low opens at the later of ck falling and
* ck_b rising, and one open while ck is high at ck rising, where ck_b has already fallen.
  let opening = vector(40) * 0
  let k = 1
  while k <= edges
    let opening[k] = fall[k]
    if ck_b_rise[k] > fall[k]
      let opening[k] = ck_b_rise[k]
    end
    let k = k + 1
  end
  let hop = vector(6)
  let hop[0] = lands[0] - rise[e_start] + count / 2 - (opening[e_start] - rise[e_start])
  let hop[1] = lands[4] - rise[e_stop] + count / 2 - (opening[e_stop] - rise[e_stop])
  let hop[2] = lands[1] - opening[e_start] + count / 2 - (rise[e_start + 1] - opening[e_start])
  let hop[3] = lands[5] - opening[e_stop] + count / 2 - (rise[e_stop + 1] - opening[e_stop])
  let hop[4] = lands[2] - rise[e_start + 1] + count / 2 - (opening[e_start + 1] - rise[e_start + 1])
  let hop[5] = lands[6] - rise[e_stop + 1] + count / 2 - (opening[e_stop + 1] - rise[e_stop + 1])
  let skew = (ck_b_rise[e_start] - fall[e_start]) * 1e12
  echo "  ck_b rises $&skew ps after ck falls"
  let j = 0
  while j < 6
    if hop[j] > hop_worst[floor(j / 2)]
      let hop_worst[floor(j / 2)] = hop[j]
    end
    let j = j + 1
  end
  let case = case + 1
end

* FIGURES
* A path's delay is its latest arrival plus the setup of that edge's direction at the capture node:
* the d input of a tspc_dff, or the first stage of a flop that holds its own gate.
setplot const
let misplaced = tally[0]
let done_off = tally[2]
let worst_margin_ps = tally[1] * 1e12
echo "misplaced = $&misplaced"
echo "worst_margin_ps = $&worst_margin_ps"
echo "done_off = $&done_off"
let index = 0
let envelope_path = 0
let counter_path = 0
foreach node $paths xdut.start_hit_s1 xdut.env0_s1
  let delay_ps = path_worst[index] * 1e12
  let slack_ps = budget_ps - delay_ps
  echo "path $node delay $&delay_ps ps slack $&slack_ps ps"
  if (index > 5) and (delay_ps > envelope_path)
    let envelope_path = delay_ps
  end
  if (index < 6) and (delay_ps > counter_path)
    let counter_path = delay_ps
  end
  let index = index + 1
end
let done_setup = $setup_n_up
if $setup_n_down > done_setup
  let done_setup = $setup_n_down
end
let done_path_ps = (done_worst + done_setup) * 1e12
let done_slack_ps = budget_ps - done_path_ps
echo "path xdut.done_next delay $&done_path_ps ps slack $&done_slack_ps ps"
echo "done_path_ps = $&done_path_ps"
echo "envelope_path_ps = $&envelope_path"
echo "counter_path_ps = $&counter_path"
let envelope_slack_ps = budget_ps - envelope_path
let counter_slack_ps = budget_ps - counter_path
echo "envelope_slack_ps = $&envelope_slack_ps"
echo "counter_slack_ps = $&counter_slack_ps"
let hop01_ps = hop_worst[0] * 1e12
let hop12_ps = hop_worst[1] * 1e12
let hop23_ps = hop_worst[2] * 1e12
echo "hop01_ps = $&hop01_ps"
echo "hop12_ps = $&hop12_ps"
echo "hop23_ps = $&hop23_ps"
let hop_slack_ps = hop_budget_ps - vecmax(hop_worst) * 1e12
echo "hop_slack_ps = $&hop_slack_ps"
.endc
.end
