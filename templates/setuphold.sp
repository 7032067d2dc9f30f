{title}
{library}
.include "{netlist}"
.temp {temp}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* cell under test
{instance}
{side_sources}
{loads}

* The clock: the storing edge before the race, its return, and the race's edge. The data pulse
* is a leading ramp in series with a return ramp, and with the pin's own edge from its level at
* the storing edge to its old level, where those differ. No node is set by .ic: the stored
* value comes from the storing edge.
vclock clock 0 pwl(0 {clock_old} 1p {clock_old} 2p {clock_old})
vlead data data_mid pwl(0 {data_old} 1p {data_old} 2p {data_old})
vreturn data_mid data_base pwl(0 0 1p 0 2p 0)
vhistory data_base 0 pwl(0 0 1p 0 2p 0)

.control
set num_threads=1
option noinit
* echo names join numbers with $us, because $&row_ would name a vector row_
set us = _
save clock data output

* Every vector below is made in the const plot before the first tran, so it survives
* the trials. A vector first made after a tran lives in that trial's plot, which the next
* trial destroys.

* table axes (s) and the points to run; a list of one is written twice, because ngspice
* cannot index a vector of length one, and the counts are given
compose clock_slews values {clock_slews}
compose data_slews values {data_slews}
compose point_rows values {point_rows}
compose point_cols values {point_cols}
* 1 where the point is a contour point of the table and runs the contour searches
compose point_contour values {point_contour}
* 1 where the point runs the knee
compose point_knee values {point_knee}

* searches in order: 1 t_ref, 2 setup_end, 3 hold_end, 4 knee, 5 contour with hold fixed,
* 6 contour with setup fixed, 7 replay of one pair
compose plan_search values {plan_search}
compose plan_k values {plan_k}
compose default_low values {default_low}
compose default_high values {default_high}
* the plan's first core_count searches run at every point, the contour searches after them
let core_count = {core_count}

* replay pair (s) and whether each side is ample
let replay_setup = {replay_setup}
let replay_hold = {replay_hold}
let replay_setup_ample = {replay_setup_ample}
let replay_hold_ample = {replay_hold_ample}

* ramps: full ramp = slew * scale, reference crossing at fraction * ramp
let clock_scale = {clock_scale}
let back_scale = {back_scale}
let lead_scale = {lead_scale}
let return_scale = {return_scale}
let clock_fraction = {clock_fraction}
let lead_fraction = {lead_fraction}
let return_fraction = {return_fraction}

* levels (V)
let clock_old = {clock_old}
let clock_new = {clock_new}
let data_old = {data_old}
let data_new = {data_new}
let data_return = data_old - data_new

* criteria and limits
let pushout = {pushout}
let settle_time = {settle}
let reference_window = {reference_window}
let start_margin = {start_margin}
let store_time = {store_time}
let open_time = {open_time}
let tran_step = {tran_step}
let tran_max = {tran_max}
let resolution = {resolution}
let max_doublings = {max_doublings}
let abort_slack = {abort_slack}
let seed_half = {seed_half}

* a latch (1) closes on the clock edge and is judged on D-to-Q and Q's excursion, a flop (0)
* on clock-to-Q
let latch = {latch}
* 1 for a flop whose output switches, whose end searches stop sooner (see the window)
let switching_flop = {switching_flop}
* 1 for a race whose output holds. It has no switch of its own, so its t_ref is the
* clock-to-Q of the switch that a lost race makes: the pin stays at its old level throughout.
let output_holds = {output_holds}

* sizes
let row_count = {clock_count}
let col_count = {data_count}
let cell_count = row_count * col_count
let point_count = {point_count}
let plan_count = {plan_count}

* results of every search at every point, for the neighbours' seeds
let result_x = vector(plan_count * cell_count) * 0
let result_ok = vector(plan_count * cell_count) * 0

* ends known before the deck (cell index, setup_end, hold_end), seeds for the points around
* them, which are simulated no more; setup_end is slot 1 of the plan and hold_end slot 2
compose known_cells values {known_cells}
compose known_setup values {known_setup}
compose known_hold values {known_hold}
let known_count = {known_count}
let known = 0
while known < known_count
  let known_at = cell_count + known_cells[known]
  let result_x[known_at] = known_setup[known]
  let result_ok[known_at] = 1
  let known_at = 2 * cell_count + known_cells[known]
  let result_x[known_at] = known_hold[known]
  let result_ok[known_at] = 1
  let known = known + 1
end

* seeds given for the deck's own points (setup_end, hold_end), searched within given_half
compose given_flag values {given_flag}
compose given_setup values {given_setup}
compose given_hold values {given_hold}
let given_half = {given_half}
let seed_width = 0

* trials of each search (1 to 7) at the current point
let search_trials = vector(8) * 0

* PWL corners of the sources (time, level pairs), given to alter as vectors so that the times
* keep full precision. Through $& they would be rounded to 6 digits, and ngspice's 5 ps steps
* after the last corner could then meet the end time on that grid, stop 5e-23 s short of it
* and abort with a step of 0.
let clock_corners = vector(14) * 0
let history_corners = vector(6) * 0
let lead_corners = vector(6) * 0
let return_corners = vector(6) * 0

* loop state
let p = 0
let row = 0
let col = 0
let clock_slew = 0
let data_slew = 0
let clock_ramp = 0
let lead_ramp = 0
let return_ramp = 0
let step_size = 0
let trials = 0
let status = 0
let slot = 0
let slot_count = 0
let search = 0
let k = 0
let phase = 0
let doublings = 0
let bracket_width = 0
let lo = 0
let hi = 0
let lo_pass = 0
let x = 0
let seed = 0
let seed_known = 0
let cold_retry = 0
let lever = 0
let base = 0
let near = 0
let far = 0
let index = 0
let t_ref = 0
let setup_end = 0
let hold_end = 0
let setup_ample = 0
let hold_ample = 0
let setup = 0
let hold = 0
let skip = 0
let t_clock = 0
let t_lead = 0
let t_return = 0
let clock_start = 0
let lead_start = 0
let lead_end = 0
let clock_end = 0
let return_end = 0
let return_settle = 0
let return_start = 0
let later_end = 0
let t_stop = 0
let end_stop = 0
let trial_end = 0
let aborted = 0
let delay_limit = 0
let pass = 0
let delay = 0
let value = 0
let value_setup = 0
let value_hold = 0
let contour_index = 0
let have_older = 0
let quiet_start = 0
let check_delay = 0
let check_excursion = 0
let knee_offset = 0
let previous_x = 0
let before_x = 0
let before_y = 0
let previous_search = 0
let wanted = 0

while p < point_count
  let row = point_rows[p]
  let col = point_cols[p]
  let clock_slew = clock_slews[row]
  let data_slew = data_slews[col]
  let clock_ramp = clock_slew * clock_scale
  let lead_ramp = data_slew * lead_scale
  let return_ramp = data_slew * return_scale
  let back_ramp = clock_slew * back_scale

  * The history before the race: from the operating point with every input at its level for the
  * storing edge, the clock's storing edge starts at start_margin and the clock returns
  * store_time after that edge's threshold crossing, or one tran_step after the end of its ramp
  * where that is later, so that its PWL corners are never at one time. An input whose race
  * level differs from its storing level switches to it by a ramp of the data slew: the
  * constrained pin first, from the start of the clock's return (edges_from), and each side pin
  * once that pin's ramp has ended. The race's ramps start no sooner than lead after each of
  * those ramps ends (race_start). The clock stays at its old level open_time at least before
  * race_start. A constrained pin with setup ample takes its leading edge from pin_free, which
  * also comes lead after each of those ramps ends.
  let back_start = start_margin + clock_ramp + tran_step
  if start_margin + clock_fraction * clock_ramp + store_time > back_start
    let back_start = start_margin + clock_fraction * clock_ramp + store_time
  end
  let back_end = back_start + back_ramp
  let edges_from = back_start
  let pin_free = edges_from
  let race_start = back_end + open_time
{history_edges}
  let trials = 0
  let status = 0
  let slot = 0
  let slot_count = core_count
  if point_contour[p] = 1
    let slot_count = plan_count
  end

  while slot < slot_count and status = 0
    let search = plan_search[slot]
    let k = plan_k[slot]
    let doublings = 0
    let cold_retry = 0
    let wanted = 1
    if search = 4 and point_knee[p] = 0
      let wanted = 0
    end

    * bracket: one trial for t_ref and replay, else seeded from a neighbour
    if search = 1 or search = 7
      let phase = 6
    else
      let phase = 1
      * seed: the parallelogram of the three finished neighbours, else a straight line
      * through the two before this point in its row or column, else the one before it. The
      * line goes no further than the interval it spans: refined axes have unequal intervals,
      * and a lever of 41 once put a seed beyond the reach of the doublings.
      let seed_known = 0
      let base = slot * cell_count + row * col_count + col
      if row >= 1 and col >= 1
        if result_ok[base - col_count] = 1 and result_ok[base - 1] = 1 and result_ok[base - col_count - 1] = 1
          let seed_known = 1
          let seed = result_x[base - col_count] + result_x[base - 1] - result_x[base - col_count - 1]
        end
      end
      if seed_known = 0 and col >= 1
        let near = base - 1
        if result_ok[near] = 1
          let seed_known = 1
          let seed = result_x[near]
          if col >= 2
            let far = near - 1
            if result_ok[far] = 1
              let lever = (data_slews[col] - data_slews[col - 1]) / (data_slews[col - 1] - data_slews[col - 2])
              if lever > 1
                let lever = 1
              end
              let seed = result_x[near] + (result_x[near] - result_x[far]) * lever
            end
          end
        end
      end
      if seed_known = 0 and row >= 1
        let near = base - col_count
        if result_ok[near] = 1
          let seed_known = 1
          let seed = result_x[near]
          if row >= 2
            let far = near - col_count
            if result_ok[far] = 1
              let lever = (clock_slews[row] - clock_slews[row - 1]) / (clock_slews[row - 1] - clock_slews[row - 2])
              if lever > 1
                let lever = 1
              end
              let seed = result_x[near] + (result_x[near] - result_x[far]) * lever
            end
          end
        end
      end
      * A contour bisection starts from its own point's offsets x (bisected) and y = k * step
      * (fixed). For k = 1 it takes the lesser of the hyperbola x * y = x_knee^2 and the line
      * x + y = 2 x_knee through the knee: near a corner of the contour the hyperbola is
      * closer, and at large data slews, where the pulse width binds, the line. After k = 1
      * it extends the secant through the previous two points, the knee standing for k = 0.
      if search = 5 or search = 6
        let seed_known = 1
        if k = 1
          let seed = knee_offset * knee_offset / step_size
          if 2 * knee_offset - step_size < seed
            let seed = 2 * knee_offset - step_size
          end
        else
          let previous_x = result_x[base - cell_count]
          let before_x = knee_offset
          let before_y = knee_offset
          if k > 2
            let before_x = result_x[base - 2 * cell_count]
            let before_y = (k - 2) * step_size
          end
          let seed = previous_x
          if abs((k - 1) * step_size - before_y) > resolution
            let seed = previous_x + (previous_x - before_x) * step_size / ((k - 1) * step_size - before_y)
          end
          if seed > previous_x
            let seed = previous_x
          end
        end
        if seed < 0
          let seed = 0
        end
      end
      let seed_width = seed_half
      if given_flag[p] = 1 and (search = 2 or search = 3)
        let seed_known = 1
        let seed_width = given_half
        if search = 2
          let seed = given_setup[p]
        else
          let seed = given_hold[p]
        end
      end
      if seed_known = 1
        let lo = seed - seed_width
        let hi = seed + seed_width
      else
        let lo = default_low[search - 1]
        let hi = default_high[search - 1]
      end
      let bracket_width = hi - lo
    end
    if wanted = 0
      let phase = 0
    end

    while phase > 0
      * the value under test: 1 low end, 2 high end, 3 widened low end, 4 widened high end,
      * 5 middle, 6 the single trial
      if phase = 1 or phase = 3
        let x = lo
      end
      if phase = 2 or phase = 4
        let x = hi
      end
      if phase = 5
        let x = (lo + hi) / 2
      end

      * skews of the trial
      let setup_ample = 0
      let hold_ample = 0
      if search = 1
        let setup_ample = 1
        let hold_ample = 1
      end
      if search = 2
        let setup = x
        let hold_ample = 1
      end
      if search = 3
        let hold = x
        let setup_ample = 1
      end
      if search = 4
        let setup = setup_end + x
        let hold = hold_end + x
      end
      if search = 5
        let setup = setup_end + x
        let hold = hold_end + k * step_size
      end
      if search = 6
        let setup = setup_end + k * step_size
        let hold = hold_end + x
      end
      if search = 7
        let setup = replay_setup
        let hold = replay_hold
        let setup_ample = replay_setup_ample
        let hold_ample = replay_hold_ample
      end

      * A pulse of zero or negative width never reaches its new level, and the series
      * sources would drive the pin past the rail, so it fails without a simulation.
      let skip = 0
      if setup_ample = 0 and hold_ample = 0
        if setup + hold <= 0
          let skip = 1
        end
      end

      if skip = 1
        let pass = 0
      else
        * times: no ramp of the race starts before race_start
        let t_clock = race_start + clock_fraction * clock_ramp
        if setup_ample = 0
          let t_clock = race_start + (t_clock - race_start + setup + lead_fraction * lead_ramp + abs(t_clock - race_start - setup - lead_fraction * lead_ramp)) / 2
        end
        if hold_ample = 0
          let t_clock = race_start + (t_clock - race_start + return_fraction * return_ramp - hold + abs(t_clock - race_start - return_fraction * return_ramp + hold)) / 2
        end

{ample_lead}

        * latch rules: D-to-Q push-out except in the hold search, Q's excursion unless hold is ample
        let check_delay = 1
        if search = 3
          let check_delay = 0
        end
        let check_excursion = 1 - hold_ample

        let clock_start = t_clock - clock_fraction * clock_ramp
        let later_end = clock_start + clock_ramp
        let return_settle = settle_time
        if settle_time <= 0
          let return_settle = t_ref
        end

        if search = 1 and output_holds = 1
          * the reference of an output that holds: the pin stays at its old level
          let t_lead = 0
          alter @vlead[pwl] = [ 0 $&data_old 1e-12 $&data_old 2e-12 $&data_old ]
        else
          let t_lead = t_clock - setup
          let lead_start = t_lead - lead_fraction * lead_ramp
          let lead_end = lead_start + lead_ramp
          let lead_corners[1] = data_old
          let lead_corners[2] = lead_start
          let lead_corners[3] = data_old
          let lead_corners[4] = lead_end
          let lead_corners[5] = data_new
          alter @vlead[pwl] = lead_corners
          let later_end = (later_end + lead_end + abs(later_end - lead_end)) / 2
        end

        * window: the later of the clock and leading ramps plus 3 t_ref, and past the return
        if search = 1
          if latch = 1
            let later_end = lead_end
          end
          let t_stop = later_end + reference_window
          let delay_limit = reference_window
        else
          let t_stop = later_end + 3 * t_ref
          let delay_limit = t_ref * (1 + pushout)
        end
        if search = 7
          let delay_limit = reference_window
        end

        if hold_ample = 1
          alter @vreturn[pwl] = [ 0 0 1e-12 0 2e-12 0 ]
        else
          let t_return = t_clock + hold
          let return_start = t_return - return_fraction * return_ramp
          let return_end = return_start + return_ramp
          let return_corners[2] = return_start
          let return_corners[4] = return_end
          let return_corners[5] = data_return
          alter @vreturn[pwl] = return_corners
          let t_stop = (t_stop + return_end + return_settle + abs(t_stop - return_end - return_settle)) / 2
        end

        * A switching flop's end searches stop at the clock edge plus (1 + pushout + 0.5) t_ref, or
        * past the return ramp and its settling where that is later. A passing Q has crossed by
        * (1 + pushout) t_ref and settles well within the half t_ref after it. The window above
        * stays the cap, so a wrong criterion cannot stretch the trial.
        if switching_flop = 1 and (search = 2 or search = 3)
          let end_stop = t_clock + (1.5 + pushout) * t_ref
          if hold_ample = 0
            let end_stop = (end_stop + return_end + return_settle + abs(end_stop - return_end - return_settle)) / 2
          end
          if end_stop < t_stop
            let t_stop = end_stop
          end
        end
        let clock_end = clock_start + clock_ramp
        let clock_corners[1] = clock_old
        let clock_corners[2] = start_margin
        let clock_corners[3] = clock_old
        let clock_corners[4] = start_margin + clock_ramp
        let clock_corners[5] = clock_new
        let clock_corners[6] = back_start
        let clock_corners[7] = clock_new
        let clock_corners[8] = back_end
        let clock_corners[9] = clock_old
        let clock_corners[10] = clock_start
        let clock_corners[11] = clock_old
        let clock_corners[12] = clock_end
        let clock_corners[13] = clock_new
        if latch = 1 and search = 1
          * the reference trial keeps the latch open after the history to its end
          let clock_corners[13] = clock_old
        end
        alter @vclock[pwl] = clock_corners

        tran $&tran_step $&t_stop 0 $&tran_max
        let trials = trials + 1
        let search_trials[search] = search_trials[search] + 1

        * a trial that ngspice stopped early fails its point, and its partial vectors are not judged
{abort_check}
        * ngspice -b exits with 1 when the last analysis failed, which would void the whole deck,
        * so the accounted stop is cleared
        if aborted = 1
          let pass = 0
          let status = search * 10 + 3
          echo abort@$&row$us$&col = $&trial_end
          set sim_status = 0
        else
{history_check}
          if history_stored = 1
{judge}
          else
            let pass = 0
            let status = search * 10 + 4
          end
        end

        * Only the previous trial's plot is destroyed: destroying the current one leaves
        * XSPICE code models in a wrong state for the next tran.
        if have_older = 1
          destroy $older_plot
        end
        set older_plot = $curplot
        let have_older = 1
      end

      * next step of the bisection; the phases are tested from the last to the first, so that
      * one trial moves the search on by one phase
      if status > 0
        let phase = 0
      end
      if phase = 6
        let phase = 0
      end
      if phase = 5
        if pass = 1
          let hi = x
        else
          let lo = x
        end
        if hi - lo <= resolution
          let phase = 0
        end
      end
      if phase = 3 or phase = 4
        if (phase = 3 and pass = 0) or (phase = 4 and pass = 1)
          let phase = 5
        end
      end
      if phase = 2
        if lo_pass = 0 and pass = 1
          let phase = 5
        end
        if lo_pass = 1 and pass = 0
          let status = search * 10 + 2
          let phase = 0
        end
        if lo_pass = 1 and pass = 1
          let phase = 3
        end
        if lo_pass = 0 and pass = 0
          let phase = 4
        end
      end
      if phase = 1
        let lo_pass = pass
        let phase = 2
      end

      * widen by doubling the bracket away from the end that was just tried
      if (phase = 3 and pass = 1) or (phase = 4 and pass = 0)
        if doublings < max_doublings
          let doublings = doublings + 1
          let bracket_width = 2 * bracket_width
          if phase = 3
            let hi = lo
            let lo = hi - bracket_width
          else
            let lo = hi
            let hi = lo + bracket_width
          end
        else
          * a seeded bracket out of reach is tried once more from the cold bracket
          if seed_known = 1 and cold_retry = 0
            let cold_retry = 1
            let doublings = 0
            let lo = default_low[search - 1]
            let hi = default_high[search - 1]
            let bracket_width = hi - lo
            let phase = 1
          else
            let status = search * 10 + 1
            let phase = 0
          end
        end
      end
      if phase = 5 and hi - lo <= resolution
        let phase = 0
      end
    end

    * results of the search
    if status = 0 and wanted = 1
      if search = 1
        if pass = 1
          let t_ref = delay
          let step_size = (t_ref + (clock_slew + data_slew + abs(clock_slew - data_slew)) / 2) / 6
        else
          let status = 11
        end
      end
      if search = 7
        * the trial's verdict, and the output's largest excursion from its final level after the
        * storing edge (share of the supply)
        echo replay_pass@$&row$us$&col = $&pass
        let value = vecmax(abs(v(output) - {replay_final}) * (time ge t_clock)) / {vdd}
        echo excursion@$&row$us$&col = $&value
        * A push-out replay fails without a delay, while an excursion replay reads a fail as
        * its answer and has no delay to give (an output that holds has none).
        if {replay_by_pushout} = 1
          if pass = 1
            echo tcq@$&row$us$&col = $&delay
            let value = delay / t_ref - 1
            echo pushout@$&row$us$&col = $&value
          else
            let status = 71
          end
        end
      end
      if search > 1 and search < 7
        let index = slot * cell_count + row * col_count + col
        let result_x[index] = hi
        let result_ok[index] = 1
      end
      if search = 2
        let setup_end = hi
      end
      if search = 3
        let hold_end = hi
      end
      if search = 4
        let knee_offset = hi
      end
    end
    let slot = slot + 1
  end

  * results of the point
  echo trials@$&row$us$&col = $&trials
  let slot = 0
  let previous_search = 0
  while slot < slot_count
    let search = plan_search[slot]
    let wanted = 1
    if search = 4 and point_knee[p] = 0
      let wanted = 0
    end
    if search <> previous_search and wanted = 1
      let value = search_trials[search]
      echo trials_search@$&row$us$&col$us$&search = $&value
      let search_trials[search] = 0
      let previous_search = search
    end
    let slot = slot + 1
  end
  if status = 0
    echo tref@$&row$us$&col = $&t_ref
    let slot = 0
    let contour_index = 0
    while slot < slot_count
      let search = plan_search[slot]
      let k = plan_k[slot]
      let index = slot * cell_count + row * col_count + col
      if search = 2
        echo setup_end@$&row$us$&col = $&setup_end
      end
      if search = 3
        echo hold_end@$&row$us$&col = $&hold_end
      end
      if search = 4 and point_knee[p] = 1
        let value_setup = setup_end + result_x[index]
        let value_hold = hold_end + result_x[index]
        echo knee_setup@$&row$us$&col = $&value_setup
        echo knee_hold@$&row$us$&col = $&value_hold
      end
      if search = 5
        let contour_index = contour_index + 1
        let value_setup = setup_end + result_x[index]
        let value_hold = hold_end + k * step_size
        echo contour_setup@$&row$us$&col$us$&contour_index = $&value_setup
        echo contour_hold@$&row$us$&col$us$&contour_index = $&value_hold
      end
      if search = 6
        let contour_index = contour_index + 1
        let value_setup = setup_end + k * step_size
        let value_hold = hold_end + result_x[index]
        echo contour_setup@$&row$us$&col$us$&contour_index = $&value_setup
        echo contour_hold@$&row$us$&col$us$&contour_index = $&value_hold
      end
      let slot = slot + 1
    end
  end
  echo status@$&row$us$&col = $&status
  let p = p + 1
end
.endc
.end
