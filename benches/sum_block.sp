Sum block: combiner, four slices and output pair driven as in a pulse

* Carrier half-period per corner: 4.0 GHz at tt, 4.5 GHz at ss and 3.5 GHz at ff.
.param dcell={vdd < 1.7 ? 111p : (vdd > 1.9 ? 143p : 125p)}
.param tedge=100p
.include spice/sum_block.sp
.param t_oe=2n
.param t_run=62n
.param t_env={t_run + 6*dcell + 150p}
.param t_stop={t_run + 36*dcell}
.param t_oe_off={t_stop + 1n}

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc sup_r 0.5
lsup sup_r sup 1n
cdec sup 0 200p
vblk sup vdd_blk 0
vin vdd_in 0 {vdd}

* RING PHASES
* The ring rests with pa low, pb high and pc low, and runs six periods.
* Each phase carries an estimate of its next delay cell and phase buffer.
vpa pa_src 0 pulse(0 {vdd} {t_run - tedge/2} {tedge} {tedge} {3*dcell - tedge} {6*dcell} 6)
vpb pb_src 0 pulse({vdd} 0 {t_run + dcell - tedge/2} {tedge} {tedge} {3*dcell - tedge} {6*dcell} 6)
vpc pc_src 0 pulse(0 {vdd} {t_run + 2*dcell - tedge/2} {tedge} {tedge} {3*dcell - tedge} {6*dcell} 6)
xbpa pa_src 0 0 vdd_in vdd_in pa sky130_fd_sc_hd__buf_2
xbpb pb_src 0 0 vdd_in vdd_in pb sky130_fd_sc_hd__buf_2
xbpc pc_src 0 0 vdd_in vdd_in pc sky130_fd_sc_hd__buf_2
cpa pa 0 10f
cpb pb 0 10f
cpc pc 0 10f

* ENVELOPE STAIRCASE
* Each envelope is two ring periods long and follows the previous one by half a
* ring period, 150 ps after the ring edge that clocks it.
.param t_len={12*dcell}
venv0 env0_src 0 pulse(0 {vdd} {t_env - tedge/2} {tedge} {tedge} {t_len - tedge} 1u)
venv1 env1_src 0 pulse(0 {vdd} {t_env + 3*dcell - tedge/2} {tedge} {tedge} {t_len - tedge} 1u)
venv2 env2_src 0 pulse(0 {vdd} {t_env + 6*dcell - tedge/2} {tedge} {tedge} {t_len - tedge} 1u)
venv3 env3_src 0 pulse(0 {vdd} {t_env + 9*dcell - tedge/2} {tedge} {tedge} {t_len - tedge} 1u)
venv0b env0b_src 0 pulse({vdd} 0 {t_env - tedge/2} {tedge} {tedge} {t_len - tedge} 1u)
venv1b env1b_src 0 pulse({vdd} 0 {t_env + 3*dcell - tedge/2} {tedge} {tedge} {t_len - tedge} 1u)
venv2b env2b_src 0 pulse({vdd} 0 {t_env + 6*dcell - tedge/2} {tedge} {tedge} {t_len - tedge} 1u)
venv3b env3b_src 0 pulse({vdd} 0 {t_env + 9*dcell - tedge/2} {tedge} {tedge} {t_len - tedge} 1u)
xbe0 env0_src 0 0 vdd_in vdd_in env0 sky130_fd_sc_hd__buf_2
xbe1 env1_src 0 0 vdd_in vdd_in env1 sky130_fd_sc_hd__buf_2
xbe2 env2_src 0 0 vdd_in vdd_in env2 sky130_fd_sc_hd__buf_2
xbe3 env3_src 0 0 vdd_in vdd_in env3 sky130_fd_sc_hd__buf_2
xbe0b env0b_src 0 0 vdd_in vdd_in env0_b sky130_fd_sc_hd__buf_2
xbe1b env1b_src 0 0 vdd_in vdd_in env1_b sky130_fd_sc_hd__buf_2
xbe2b env2b_src 0 0 vdd_in vdd_in env2_b sky130_fd_sc_hd__buf_2
xbe3b env3b_src 0 0 vdd_in vdd_in env3_b sky130_fd_sc_hd__buf_2

* OUTPUT ENABLE
voe oe_src 0 pulse(0 {vdd} {t_oe - tedge/2} {tedge} {tedge} {t_oe_off - t_oe - tedge} 1u)
voeb oeb_src 0 pulse({vdd} 0 {t_oe - tedge/2} {tedge} {tedge} {t_oe_off - t_oe - tedge} 1u)
xboe oe_src 0 0 vdd_in vdd_in oe sky130_fd_sc_hd__buf_2
xboeb oeb_src 0 0 vdd_in vdd_in oe_b sky130_fd_sc_hd__buf_2

* TIMING PROBES
vdcell dcell_probe 0 {dcell}
venvt t_env_probe 0 {t_env}
voeoff t_oe_off_probe 0 {t_oe_off}

* BLOCK AND LOAD
xdut pa pb pc env0 env1 env2 env3 env0_b env1_b env2_b env3_b oe oe_b out_blk vdd_blk 0 sum_block
vout out_blk out 0
cpad out 0 200f
ccouple out load 100p
rload load 0 50

* The coupling capacitor starts charged to mid-rail, as earlier pulses leave it.
.ic v(out)={vdd/2} v(load)=0

.control
save v(out) v(load) v(dcell_probe) v(t_env_probe) v(t_oe_off_probe) v(vdd_in) vsup#branch vblk#branch vout#branch
tran 1p 110n 0 4p

* WINDOWS
let dcell = v(dcell_probe)[0]
let t_env = v(t_env_probe)[0]
let t_oe_off = v(t_oe_off_probe)[0]
let t_pulse_end = t_env + 24*dcell + 2*dcell
let t_four = t_env + 9*dcell
let t_four_end = t_env + 12*dcell

* IDLE OPERATING POINT
meas tran mid_v avg v(out) from=55n to=60n
meas tran pair_a avg vblk#branch from=55n to=60n
let pair_ma = 1000 * pair_a
let off_start = t_oe_off + 35n
let off_end = t_oe_off + 40n
meas tran off_a avg vout#branch from=$&off_start to=$&off_end
let off_na = 1e9 * abs(off_a)

* SWING AND SUPPLY PEAK
meas tran load_max max v(load) from=$&t_env to=$&t_pulse_end
meas tran load_min min v(load) from=$&t_env to=$&t_pulse_end
let swing_mv = 1000 * (load_max - load_min)
meas tran sup_min min vsup#branch from=$&t_env to=$&t_pulse_end
let ipeak_ma = -1000 * sup_min
meas tran blk_max max vblk#branch from=$&t_env to=$&t_pulse_end
let iblock_peak_ma = 1000 * blk_max

* DUTY CYCLE WITH FOUR SLICES
meas tran four_max max v(out) from=$&t_four to=$&t_four_end
meas tran four_min min v(out) from=$&t_four to=$&t_four_end
let level = (four_max + four_min) / 2
meas tran rise1 when v(out)=$&level rise=1 td=$&t_four
meas tran fall1 when v(out)=$&level fall=1 td=$&rise1
meas tran rise2 when v(out)=$&level rise=1 td=$&fall1
let duty_pct = 100 * (fall1 - rise1) / (rise2 - rise1)

* SHORTEST HALF-CYCLE
* An edge counts once out has passed mid_v by the hysteresis, and it is timed
* at its last crossing of mid_v, so the settling at either end adds no edge.
let hyst = 0.015
let tv = time
let vo = v(out)
let count = length(tv)
let k = 1
let state = 0
let t_cross = 0
let t_edge = 0
let min_half = 1
let t_min_half = 0
let edges = 0
while k < count
  if tv[k] > t_env
    if tv[k] > t_pulse_end
      break
    end
    let below = vo[k-1] - mid_v
    let here = vo[k] - mid_v
    if below * here < 0
      let t_cross = tv[k-1] + (tv[k] - tv[k-1]) * below / (below - here)
    end
    if here > hyst
      if state < 1
        if state < 0
          if t_cross - t_edge < min_half
            let min_half = t_cross - t_edge
            let t_min_half = t_edge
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
            let t_min_half = t_edge
          end
        end
        let t_edge = t_cross
        let state = -1
        let edges = edges + 1
      end
    end
  end
  let k = k + 1
end
let min_half_ps = 1e12 * min_half
let min_half_at_dcells = (t_min_half - t_env) / dcell
let dcell_ps = 1e12 * dcell

echo "dcell_ps = $&dcell_ps"
echo "swing_mv = $&swing_mv"
echo "duty_pct = $&duty_pct"
echo "min_half_ps = $&min_half_ps"
echo "min_half_at_dcells = $&min_half_at_dcells"
echo "out_edges = $&edges"
echo "mid_v = $&mid_v"
echo "pair_ma = $&pair_ma"
echo "off_na = $&off_na"
echo "ipeak_ma = $&ipeak_ma"
echo "iblock_peak_ma = $&iblock_peak_ma"
.endc

.end
