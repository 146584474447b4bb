envelope and counter bench
.include spice/counter_stage.sp
.include spice/counter.sp
.include spice/envelope.sp

.param start=1 stop=3 skew=0
* Ring rate of each corner, told apart by its supply
.param period={vdd < 1.7 ? 666.7p : (vdd < 1.9 ? 751.9p : 854.7p)}

* SUPPLY
vsupply vdd 0 {vdd}

* RING PHASE STAND-IN
* The first rising edge comes a full period after reset falls. skew trims the kit buffer's own
* duty error at the corner, so pa stays near the 50% duty of a ring phase.
vclock clock_src 0 pulse(0 {vdd} {3n+period/2} 100p 100p {period/2-100p-skew} {period})
xbuf_clock clock_src 0 0 vdd vdd pa sky130_fd_sc_hd__buf_2
xclock pa ck ck_b vdd 0 clock_buffer

* RESET
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbuf_rst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* START AND STOP PINS
vstart0 start0_src 0 {vdd*(floor(start/1)-2*floor(start/2))}
vstart1 start1_src 0 {vdd*(floor(start/2)-2*floor(start/4))}
vstart2 start2_src 0 {vdd*(floor(start/4)-2*floor(start/8))}
vstart3 start3_src 0 {vdd*(floor(start/8)-2*floor(start/16))}
vstop0 stop0_src 0 {vdd*(floor(stop/1)-2*floor(stop/2))}
vstop1 stop1_src 0 {vdd*(floor(stop/2)-2*floor(stop/4))}
vstop2 stop2_src 0 {vdd*(floor(stop/4)-2*floor(stop/8))}
vstop3 stop3_src 0 {vdd*(floor(stop/8)-2*floor(stop/16))}
xbuf_start0 start0_src 0 0 vdd vdd start0 sky130_fd_sc_hd__buf_2
xbuf_start1 start1_src 0 0 vdd vdd start1 sky130_fd_sc_hd__buf_2
xbuf_start2 start2_src 0 0 vdd vdd start2 sky130_fd_sc_hd__buf_2
xbuf_start3 start3_src 0 0 vdd vdd start3 sky130_fd_sc_hd__buf_2
xbuf_stop0 stop0_src 0 0 vdd vdd stop0 sky130_fd_sc_hd__buf_2
xbuf_stop1 stop1_src 0 0 vdd vdd stop1 sky130_fd_sc_hd__buf_2
xbuf_stop2 stop2_src 0 0 vdd vdd stop2 sky130_fd_sc_hd__buf_2
xbuf_stop3 stop3_src 0 0 vdd vdd stop3 sky130_fd_sc_hd__buf_2

* COUNTER AND ENVELOPE
xcounter ck rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b vdd 0 counter
xdut ck ck_b rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b
+ start0 start1 start2 start3 stop0 stop1 stop2 stop3
+ env0 env1 env2 env3 env0_b env1_b env2_b env3_b done vdd 0 envelope

* LOADS
* Each envelope pair stands for one slice latch pair, about 4 fF a side.
cenv0 env0 0 4f
cenv1 env1 0 4f
cenv2 env2 0 4f
cenv3 env3 0 4f
cenv0_b env0_b 0 4f
cenv1_b env1_b 0 4f
cenv2_b env2_b 0 4f
cenv3_b env3_b 0 4f
cdone done 0 3f
cw_env0 env0 0 8f $ estimated wire load
cw_env1 env1 0 8f $ estimated wire load
cw_env2 env2 0 8f $ estimated wire load
cw_env3 env3 0 8f $ estimated wire load
cw_env0_b env0_b 0 8f $ estimated wire load
cw_env1_b env1_b 0 8f $ estimated wire load
cw_env2_b env2_b 0 8f $ estimated wire load
cw_env3_b env3_b 0 8f $ estimated wire load
cw_done done 0 5f $ estimated wire load
cw_q0 q0 0 3f $ estimated wire load
cw_q1 q1 0 3f $ estimated wire load
cw_q2 q2 0 3f $ estimated wire load
cw_q3 q3 0 3f $ estimated wire load
cw_q0_b q0_b 0 3f $ estimated wire load
cw_q1_b q1_b 0 3f $ estimated wire load
cw_q2_b q2_b 0 3f $ estimated wire load
cw_q3_b q3_b 0 3f $ estimated wire load
cw_ck ck 0 10f $ estimated wire load
cw_ck_b ck_b 0 5f $ estimated wire load

.tran 10p 19n
.save v(vdd) v(pa) v(ck) v(env0) v(env1) v(env2) v(env3) v(done)

.control
* DUTY TRIM OF THE STAND-IN
tran 10p 7n
let half = v(vdd)[0] / 2
let pa_rise = -1
let pa_fall = -1
let pa_next = -1
meas tran pa_rise when v(pa)=$&half rise=2
meas tran pa_fall when v(pa)=$&half fall=2
meas tran pa_next when v(pa)=$&half rise=3
let skew_value = (pa_fall - pa_rise) - (pa_next - pa_rise) / 2
let skew_ps = skew_value * 1e12
echo "buffer_skew_ps = $&skew_ps"
alterparam skew = $&skew_value

* SETTINGS, START AND STOP
* The loop's own vectors live in the const plot, so each new run keeps them.
setplot const
let starts = vector(4)
let stops = vector(4)
let starts[0] = 1
let stops[0] = 3
let starts[1] = 4
let stops[1] = 6
let starts[2] = 10
let stops[2] = 12
let starts[3] = 1
let stops[3] = 12

let edges_off = 0
let worst_offset = 0
let case = 0
while case < 4
  let start_value = starts[case]
  let stop_value = stops[case]
  alterparam start = $&start_value
  alterparam stop = $&stop_value
  reset
  run
  let number = case + 1
  let half = v(vdd)[0] / 2

* CLOCK REFERENCE
  let first = -1
  let eleventh = -1
  meas tran first when v(ck)=$&half rise=1
  meas tran eleventh when v(ck)=$&half rise=11
  let count = (eleventh - first) / 10
  let ck_fall = -1
  meas tran ck_fall when v(ck)=$&half fall=1
  let pa_first = -1
  let pa_drop = -1
  meas tran pa_first when v(pa)=$&half rise=1
  meas tran pa_drop when v(pa)=$&half fall=1
  let ck_duty = (ck_fall - first) / count
  let pa_duty = (pa_drop - pa_first) / count
  let count_ps = count * 1e12
  echo "count_ps_case$&number = $&count_ps"
  echo "pa_duty_case$&number = $&pa_duty"
  echo "ck_duty_case$&number = $&ck_duty"

* EXPECTED EDGES IN COUNTS
  let expected = vector(9)
  let measured = vector(9)
  let expected[0] = start_value
  let expected[1] = stop_value
  let expected[2] = start_value + 0.5
  let expected[3] = stop_value + 0.5
  let expected[4] = start_value + 1
  let expected[5] = stop_value + 1
  let expected[6] = start_value + 1.5
  let expected[7] = stop_value + 1.5
  let expected[8] = stop_value + 1.5

* MEASURED EDGES
  let t_env0_rise = -1
  let t_env0_fall = -1
  let t_env1_rise = -1
  let t_env1_fall = -1
  let t_env2_rise = -1
  let t_env2_fall = -1
  let t_env3_rise = -1
  let t_env3_fall = -1
  let t_done_rise = -1
  meas tran t_env0_rise when v(env0)=$&half rise=1
  meas tran t_env0_fall when v(env0)=$&half fall=1
  meas tran t_env1_rise when v(env1)=$&half rise=1
  meas tran t_env1_fall when v(env1)=$&half fall=1
  meas tran t_env2_rise when v(env2)=$&half rise=1
  meas tran t_env2_fall when v(env2)=$&half fall=1
  meas tran t_env3_rise when v(env3)=$&half rise=1
  meas tran t_env3_fall when v(env3)=$&half fall=1
  meas tran t_done_rise when v(done)=$&half rise=1
  let measured[0] = (t_env0_rise - first) / count
  let measured[1] = (t_env0_fall - first) / count
  let measured[2] = (t_env1_rise - first) / count
  let measured[3] = (t_env1_fall - first) / count
  let measured[4] = (t_env2_rise - first) / count
  let measured[5] = (t_env2_fall - first) / count
  let measured[6] = (t_env3_rise - first) / count
  let measured[7] = (t_env3_fall - first) / count
  let measured[8] = (t_done_rise - first) / count
  let env0_rise = measured[0]
  let env0_fall = measured[1]
  let env1_rise = measured[2]
  let env1_fall = measured[3]
  let env2_rise = measured[4]
  let env2_fall = measured[5]
  let env3_rise = measured[6]
  let env3_fall = measured[7]
  let done_rise = measured[8]
  echo "env0_rise_case$&number = $&env0_rise"
  echo "env0_fall_case$&number = $&env0_fall"
  echo "env1_rise_case$&number = $&env1_rise"
  echo "env1_fall_case$&number = $&env1_fall"
  echo "env2_rise_case$&number = $&env2_rise"
  echo "env2_fall_case$&number = $&env2_fall"
  echo "env3_rise_case$&number = $&env3_rise"
  echo "env3_fall_case$&number = $&env3_fall"
  echo "done_rise_case$&number = $&done_rise"

* WINDOW CHECK
* An edge is off when it lands more than a quarter count from its programmed half-count.
  let edge = 0
  while edge < 9
    let offset = abs(measured[edge] - expected[edge])
    if offset > 0.25
      let edges_off = edges_off + 1
    end
    if offset > worst_offset
      let worst_offset = offset
    end
    let edge = edge + 1
  end
  let case = case + 1
end

echo "edges_off = $&edges_off"
echo "worst_offset_counts = $&worst_offset"
.endc
.end
