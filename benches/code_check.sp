.control
* CODE CHECK FROM THE RUN ITSELF
* Where a bench cannot search, the corner's code is checked on the run's first pulse: the ring period
* between the second and third rise of pa after the first trig must put the carrier within one code
* step of the target, as the bank units give the step. At the end of the bank no code lies nearer.
let level = @vbench[dc] / 2
let trig_source = @vtrig[pulse]
let trig_at = trig_source[2]
meas tran check_two when v(xdut.pa)=$&level rise=2 from=$&trig_at
meas tran check_three when v(xdut.pa)=$&level rise=3 from=$&trig_at
let miss = (check_three - check_two) / 3 * $targets - 1
let neighbour = $search_code + 1 - 2 * (miss gt 0)
let neighbour = neighbour + (neighbour lt 0) - (neighbour gt 63)
set neighbour = "$&neighbour"
let step = abs(const.bank_units[$neighbour] - const.bank_units[$search_code])
let step = step / (const.bank_units[$search_code] + $fixed_units)
let miss_pct = 100 * miss
echo "code = $search_code"
echo "ring_period_miss_pct = $&miss_pct"
if ($neighbour ne $search_code) and (abs(miss) > step)
  echo "error: code $search_code misses the target by $&miss_pct %, more than a code step, so the corner's code in search_start must be searched again"
  quit 1
end
.endc
