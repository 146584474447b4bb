* output_pair: small-signal resistance and mid-rail level of the enabled pair
* r_ohm is the resistance at out with the pair enabled (oe high, oe_b low), from 1 A of ac current into out at
* 1 MHz; mid_pct is how far out sits from half the supply, in percent of
* half the supply; pair_ma is the pair's supply current.
.include spice/output_pair.sp
vsup vdd 0 {vdd}
voe oe 0 {vdd}
voeb oe_b 0 0
xpair out oe oe_b vdd 0 output_pair
itest 0 out dc 0 ac 1
.control
op
let mid_pct = 100 * (v(out) / (v(vdd) / 2) - 1)
let pair_ma = -1000 * vsup#branch
echo "mid_pct = $&mid_pct"
echo "pair_ma = $&pair_ma"
ac lin 1 1meg 1meg
let r_ohm = mag(v(out))
echo "r_ohm = $&r_ohm"
.endc
.end
