.include benches/code_start.sp
.control
* CODE SEARCH ON THE CARRIER PERIOD
* Set before the include: targets (carrier frequencies in Hz), search_start (the first code, one
* each for the slow, typical and fast supply, or one for each corner: ss_85C_1v62, ss_m20C_1v62,
* tt_27C_1v80, ff_m20C_1v98 and, where a fifth is given, ff_85C_1v98), and optionally search_node
* (the ring phase probed), search_lead (latest first rise of that node), search_step, search_probes
* (codes the bench wants measured first) and search_nearest_only (only the nearest code is wanted).
* Each probe moves the code pins with alter, which keeps the parsed circuit and its mismatch sample,
* and takes the carrier period as a third of the ring period between the second and third rise.
* Codes already measured are reused by later targets. The pair around each target goes to codes and
* code_periods, the nearer code to nearest and its period error to nearest_misses.

* DEFAULTS
if $?search_node = 0
  set search_node = xdut.pa
end
if $?search_lead = 0
  set search_lead = 3.2e-9
end
if $?search_step = 0
  set search_step = 20e-12
end
if $?search_probes = 0
  set search_probes = ( )
end
if $?search_nearest_only = 0
  set search_nearest_only = 0
end
if $?probed_codes = 0
  set probed_codes = ( )
  set probed_periods = ( )
end
set codes = ( )
set code_periods = ( )
set nearest = ( )
set nearest_misses = ( )
set search_first = 0

save v($search_node)
foreach target 0 $targets
  set lo = -1
  set hi = 64
  set lo_period = 0
  set hi_period = 0
  set lo2 = -1
  set hi2 = 64
  set lo2_period = 0
  set hi2_period = 0
  set position = 0
  set search_count = 0
  while $search_count < 12

* BRACKET FROM EVERY CODE MEASURED
    if $target > 0
      set entry = 0
      foreach probed $probed_codes
        let entry = $entry + 1
        set entry = "$&entry"
        set period = $probed_periods[$entry]
        if $period * $target < 1
          if $probed > $lo
            set lo2 = $lo
            set lo2_period = $lo_period
            set lo = $probed
            set lo_period = $period
          else
            if $probed > $lo2
              set lo2 = $probed
              set lo2_period = $period
            end
          end
        else
          if $probed < $hi
            set hi2 = $hi
            set hi2_period = $hi_period
            set hi = $probed
            set hi_period = $period
          else
            if $probed < $hi2
              set hi2 = $probed
              set hi2_period = $period
            end
          end
        end
      end
      if $hi - $lo <= 1
        break
      end
      if ($lo = 63) or ($hi = 0)
        break
      end

* NEAREST CODE FROM ONE PROBE
* With search_nearest_only set, a first probe that misses by less than half the step to the
* neighbour on the target's side, as the bank units give it, is the nearest code, and the search stops.
      if ($search_nearest_only > 0) and ($#probed_codes = 1)
        let miss = $probed_periods[1] * $target - 1
        let neighbour = $probed_codes[1] + 1 - 2 * (miss gt 0)
        let neighbour = neighbour + (neighbour lt 0) - (neighbour gt 63)
        set neighbour = "$&neighbour"
        let step = abs(const.bank_units[$neighbour] - const.bank_units[$probed_codes[1]])
        let step = step / (const.bank_units[$probed_codes[1]] + $fixed_units)
        if abs(miss) < step / 2
          set lo = $probed_codes[1]
          set lo_period = $probed_periods[1]
          set hi = $lo
          set hi_period = $lo_period
          break
        end
      end
    end

* NEXT CODE
* The bench's own probes come first. With the target bracketed, or two codes on one side of it, the
* next code follows the line through them on bank units. From a single code the period is taken to
* grow with the bank units plus the fixed load of the ring, which is about 40 units at the slow
* supply, 53 at the typical and 65 at the fast one (the extracted ring at the locked corners).
    if $target = 0
      if $position >= $#search_probes
        break
      end
      let position = $position + 1
      set position = "$&position"
      set next = $search_probes[$position]
    else
      if ($lo >= 0) and ($hi < 64)
        set first = $lo
        set first_period = $lo_period
        set other = $hi
        set other_period = $hi_period
      else
        if $lo >= 0
          set first = $lo
          set first_period = $lo_period
          set other = $lo2
          set other_period = $lo2_period
        else
          set first = $hi
          set first_period = $hi_period
          set other = $hi2
          set other_period = $hi2_period
        end
      end
      if $#probed_codes = 0
        let next = $search_code
      else
        let first_units = const.bank_units[$first]
        let units = (first_units + $fixed_units) / ($first_period * $target) - $fixed_units
        if ($other >= 0) and ($other < 64) and ($other_period ne $first_period)
          let other_units = const.bank_units[$other]
          let units = first_units + (1 / $target - $first_period) / ($other_period - $first_period) * (other_units - first_units)
        end
        let units = units * (units gt 0)
        let next = floor(units + 0.5)
        if units >= 32
          let next = 32 + floor((units - 32) / 2 + 0.5)
        end
        if units >= 64
          let next = 48 + floor((units - 64) / 4 + 0.5)
        end
      end
      let next = next - (next - 63) * (next gt 63)
      let next = next * (next gt 0)
      if next <= $lo
        let next = $lo + 1
      end
      if next >= $hi
        let next = $hi - 1
      end
      set next = "$&next"
    end

* PROBE
* Later probes stop 10% after the third rise expected from the bracket, or from 1.3 times the target
* period. A probe whose third rise falls outside is run once more over twice the time.
    set known = 0
    foreach probed $probed_codes
      if $probed = $next
        set known = 1
      end
    end
    if $known = 0
      let window = $search_lead + 6 * 1.4 * 3.5e-10
      if $target > 0
        let window = $search_lead + 6 * 1.4 / $target
        if $search_first > 0
          let window = $search_first + 6 * 1.1 * 1.3 / $target + 0.1e-9
          if $hi < 64
            let window = $search_first + 6 * 1.1 * $hi_period + 0.1e-9
          end
        end
      end
      set window = "$&window"
      let code = $next
.include benches/code_pins.sp
      set tries = 0
      while $tries < 2
        tran $search_step $window
        let level = @vbench[dc] / 2
        let search_one = -1
        let search_two = -1
        let search_three = -1
        meas tran search_one when v($search_node)=$&level rise=1
        meas tran search_two when v($search_node)=$&level rise=2
        meas tran search_three when v($search_node)=$&level rise=3
        if search_three > 0
          break
        end
        let window = 2 * $window
        set window = "$&window"
        let tries = $tries + 1
        set tries = "$&tries"
      end
      if search_three < 0
        echo "error: code $next gives no third rise of $search_node within $window s"
        quit 1
      end
      let period = (search_three - search_two) / 3
      set period = "$&period"
      set probed_codes = ( $probed_codes $next )
      set probed_periods = ( $probed_periods $period )
      if $search_first = 0
        set search_first = "$&search_one"
      end
      echo "probe code $next: carrier period $period s"
    end
    let search_count = $search_count + 1
    set search_count = "$&search_count"
  end

* PAIR AROUND THE TARGET
* A target beyond the bank's range keeps the end code twice.
  if $target > 0
    if $lo < 0
      set lo = $hi
      set lo_period = $hi_period
    end
    if $hi > 63
      set hi = $lo
      set hi_period = $lo_period
    end
    let miss_lo = abs($lo_period * $target - 1)
    let miss_hi = abs($hi_period * $target - 1)
    set codes = ( $codes $lo $hi )
    set code_periods = ( $code_periods $lo_period $hi_period )
    if miss_lo <= miss_hi
      set nearest = ( $nearest $lo )
      let miss = $lo_period * $target - 1
    else
      set nearest = ( $nearest $hi )
      let miss = $hi_period * $target - 1
    end
    set miss = "$&miss"
    set nearest_misses = ( $nearest_misses $miss )
    echo "search $target: codes $lo $hi, carrier misses $&miss_lo $&miss_hi"
  end
end
.endc
