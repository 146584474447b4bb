.control
* START CODE AND FIXED LOAD FOR THIS SUPPLY
let supply_level = @vbench[dc]
set search_code = $search_start[1]
set fixed_units = 40
if supply_level > 1.7
  set fixed_units = 53
end
if supply_level > 1.9
  set fixed_units = 65
end
if $#search_start = 3
  if supply_level > 1.7
    set search_code = $search_start[2]
  end
  if supply_level > 1.9
    set search_code = $search_start[3]
  end
end
if $#search_start > 3
  if $temp < 27
    set search_code = $search_start[2]
  end
  if supply_level > 1.7
    set search_code = $search_start[3]
  end
  if supply_level > 1.9
    set search_code = $search_start[4]
    if $#search_start = 5
      if $temp > 27
        set search_code = $search_start[5]
      end
    end
  end
end

* BANK UNITS OF EACH CODE
set search_plot = $curplot
setplot const
let bank_units = vector(64)
let segment = floor(bank_units / 16)
let bank_units = 16 * (segment ge 1) + 16 * (segment ge 2) + 32 * (segment ge 3) + (1 + (segment ge 2) + 2 * (segment ge 3)) * (bank_units - 16 * segment)
setplot $search_plot
.endc
