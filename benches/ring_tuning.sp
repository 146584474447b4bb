ring tuning at the three centres, ring loaded by the combiner and the clock buffers
.option klu

.include spice/combiner.sp
.include spice/clock_buffer.sp
.include spice/phase_load.sp

* SUPPLY
vbench vdd 0 {vdd}

* RUN AND CODE, CHIP INPUTS
vrun run_in 0 pwl(0 0 1n 0 1.1n {vdd})
vrun_b run_b_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbuf_run run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xbuf_run_b run_b_in 0 0 vdd vdd run_b sky130_fd_sc_hd__buf_2
vcode0 code_in0 0 0
vcode1 code_in1 0 0
vcode2 code_in2 0 0
vcode3 code_in3 0 0
vcode4 code_in4 0 0
vcode5 code_in5 0 0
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
xdummy_b pb vdd 0 phase_load
xdummy_c pc vdd 0 phase_load

.save v(pa)

.control
set targets = ( 4.5e9 4.0e9 3.5e9 )
set search_node = pa
set search_probes = ( 0 63 )
set search_start = ( 4 27 50 )
set search_lead = 2.5e-9
.endc
.include benches/code_search.sp
.control

* FIGURES
* The error of each centre is taken on the carrier frequency of the nearer code, and the code step on
* the pair around it.
let period0 = $probed_periods[1]
let period63 = $probed_periods[2]
let carrier_code0_ghz = 1e-9 / period0
let carrier_code63_ghz = 1e-9 / period63
let d_code0_ps = 0.5e12 * period0
let d_code63_ps = 0.5e12 * period63
let centre_error_pct = 0
let code_step_pct = 0
set code_names = ( code_4g5 code_4g0 code_3g5 )
set error_names = ( error_4g5_pct error_4g0_pct error_3g5_pct )
set index = 0
foreach name $code_names
  let index = $index + 1
  set index = "$&index"
  let pair = 2 * index
  set pair = "$&pair"
  let first = pair - 1
  set first = "$&first"
  let target = $targets[$index]
  let error = 100 * (1 / (1 + $nearest_misses[$index]) - 1)
  let step = 100 * abs(1 / $code_periods[$first] - 1 / $code_periods[$pair]) / target
  if abs(error) > abs(centre_error_pct)
    let centre_error_pct = error
  end
  if step > code_step_pct
    let code_step_pct = step
  end
  echo "$name = $nearest[$index]"
  echo "$error_names[$index] = $&error"
end
let simulations = $#probed_codes
echo "carrier_code0_ghz = $&carrier_code0_ghz"
echo "d_code0_ps = $&d_code0_ps"
echo "carrier_code63_ghz = $&carrier_code63_ghz"
echo "d_code63_ps = $&d_code63_ps"
echo "code_step_pct = $&code_step_pct"
echo "simulations = $&simulations"
echo "centre_error_pct = $&centre_error_pct"
.endc
.end
