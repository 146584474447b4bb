* energy: supply energy of the third pulse at 10 MHz, worst of the three centres
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
* CODES NEAR THE THREE CENTRES
* Energy moves by well under 1% from one code to the next, so each centre takes the code that a
* straight line of carrier period against bank units predicts, corrected once from a measurement
* at that code, rather than the bracketing search of the pulse benches. Bank units are 1 a code up
* to 31, 2 a code up to 47 and 4 a code above. The code pins move with alter, without a new parse.
save v(xdut.pa)
set targets = ( 3.5e9 4.0e9 4.5e9 )
set nearest = ( )
alterparam t_trig = 1.5e-9
reset
set probes = ( 16 48 )
foreach target 0 $targets
  if $target > 0
    let units = 16 + 48 * (1 / $target - $period16) / ($period48 - $period16)
    let code = floor(units)
    if units > 32
      let code = 32 + floor((units - 32) / 2)
    end
    if units > 64
      let code = 48 + floor((units - 64) / 4)
    end
    let code = code * (code gt 0)
    let code = code - (code - 63) * (code gt 63)
    set probes = "$&code"
  end
  foreach probe $probes
    let code = $probe
.include benches/code_pins.sp
    tran 50p 8n
    meas tran ring_a when v(xdut.pa)=0.8 rise=2
    meas tran ring_b when v(xdut.pa)=0.8 rise=3
    let period = (ring_b - ring_a) / 3
    set period$probe = "$&period"
  end
  if $target > 0
    * one correction along the line's slope, rounded to the nearest code of the segment
    let step = 48 / ($period48 - $period16) * (1 / $target - period)
    let size = 1 + (code gt 31) + 2 * (code gt 47)
    let code = code + floor(step / size + 0.5)
    let code = code * (code gt 0)
    let code = code - (code - 63) * (code gt 63)
    set taken = "$&code"
    set nearest = ( $nearest $taken )
    echo "predicted $target: code $probes gives a carrier period of $&period s, taken code $taken"
  end
end

* THREE PULSES AT EACH CENTRE
save v(supply) i(vsupply) v(trig)
set wr_singlescale
set wr_vecnames
foreach centre_code $nearest
  let code = $centre_code
.include benches/code_pins.sp
  tran 1n 305n
  wrdata energy_$centre_code v(supply) i(vsupply) v(trig)
end
.endc
.end
