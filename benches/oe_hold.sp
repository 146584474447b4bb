* oe_hold: oe across the end of prebias with trig arriving near it
.include spice/output_pair.sp
vsup vdd 0 {vdd}
xctl trig tx_en pd prebias 0 run run_b rst oe oe_b vdd 0 pulse_ctl
xpair out oe oe_b vdd 0 output_pair
cpad out 0 200f
ccouple out load 100p
rload load 0 50
crun_b run_b 0 300f  $ estimated head pfet and rest holds
crst rst 0 40f       $ estimated counter and envelope resets

* CHIP INPUTS THROUGH KIT BUFFERS
xbuf_trig trig_src 0 0 vdd vdd trig sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_src 0 0 vdd vdd tx_en sky130_fd_sc_hd__buf_2
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_prebias prebias_src 0 0 vdd vdd prebias sky130_fd_sc_hd__buf_2
vtx_en tx_en_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vprebias prebias_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vtrig trig_src 0 pwl(0 0 20n 0 20.1n {vdd})
.ic v(out)={vdd/2}

.control
save v(oe) v(prebias) v(run) v(out) v(xctl.hold)
let level = @vsup[dc]
let half = level / 2

* PREBIAS ALONE
tran 5p 12n
meas tran prebias_fall when v(prebias)=half fall=1
meas tran oe_fall when v(oe)=half fall=1
let hold_ns = (oe_fall - prebias_fall) * 1e9
echo "hold_ns = $&hold_ns"

* TRIG NEAR THE END OF PREBIAS
foreach offset -0.3e-9 0 0.2e-9 0.5e-9
  let start = 3e-9 + $offset
  let top = start + 0.1e-9
  alter @vtrig[pwl] = [ 0 0 $&start 0 $&top $&level ]
  tran 5p 8n
  meas tran oe_low min v(oe) from=2.5e-9 to=7e-9
  meas tran run_rise when v(run)=half rise=1
  let run_ns = run_rise * 1e9
  echo "offset $offset s: run at $&run_ns ns, lowest oe $&oe_low V"
end
.endc
.end
