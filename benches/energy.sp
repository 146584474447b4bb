* energy: supply energy of the third pulse at 10 MHz, worst of the three centres
.param code=32 start=1 stop=3 t_trig=1.5n
.include benches/fixture.sp
.include benches/single_trig.sp
.control
set targets = ( 3.5e9 4.0e9 4.5e9 )
.endc
.include benches/code_search.sp
.control
save v(supply) i(vsupply) v(trig)
set wr_singlescale
set wr_vecnames

* THREE PULSES AT EACH CENTRE
foreach centre_code $nearest
  let code = $centre_code
  let vio = @vbench[dc]
  alter vcode0 dc = vio * (code - 2 * floor(code / 2))
  alter vcode1 dc = vio * (floor(code / 2) - 2 * floor(code / 4))
  alter vcode2 dc = vio * (floor(code / 4) - 2 * floor(code / 8))
  alter vcode3 dc = vio * (floor(code / 8) - 2 * floor(code / 16))
  alter vcode4 dc = vio * (floor(code / 16) - 2 * floor(code / 32))
  alter vcode5 dc = vio * (floor(code / 32) - 2 * floor(code / 64))
  tran 1n 305n
  wrdata energy_$centre_code v(supply) i(vsupply) v(trig)
end
.endc
.end
