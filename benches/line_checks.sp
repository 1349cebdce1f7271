* checks that every line bench makes after its transient. the deck sets held_cores (the
* core instances whose held state it set), code_columns (the columns whose code and flags
* it reads, by their net prefixes) and the vector code_time.
.csparam held_bottom={vdd-1.7}
.control

* held state set by .ic, as found at time zero: the held node at the ramp's idle level
* and the bottom plate at the dark reset level of the column. the level is the one set,
* since the column's vdda sits below the pad's by its line's drop.
let held_state_mv = 0
foreach core $held_cores
  let top_error = abs(v({$core}.top)[0] - v(ramp)[0])
  let bottom_error = abs(v({$core}.bottom)[0] - held_bottom)
  let held_state_mv = max(held_state_mv, max(top_error, bottom_error) * 1e3)
end

* latched codes, and flag errors: overrange, reset_miss, and valid low
let half = v(vddd)[0] / 2
foreach column $code_columns
  let code = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v({$column}{$bit}) at=$&code_time
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  let code_{$column} = code
  let flags = 0
  foreach flag overrange reset_miss
    let level = -1
    meas tran level find v({$flag}_{$column}) at=$&code_time
    if level > half
      let flags = flags + 1
    end
  end
  let level = -1
  meas tran level find v(valid_{$column}) at=$&code_time
  if level < half
    let flags = flags + 1
  end
  let flag_errors_{$column} = flags
end
.endc
