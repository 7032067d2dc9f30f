* {title}
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs held at their side state
{holds}

* input ramp, altered per slew
vin {input} 0 pwl(0 {in_from} 1e-9 {in_from} 1.01e-9 {in_to})

xdut {connections} {cell}
cload {output} 0 1e-15

.ic {ic}

.control
set num_threads=1

* full ramp times (s) and loads (F) of the table axes
set ramps = ( {ramps} )
set loads = ( {loads} )
set start = {start}
set steps = {steps_per_transition}
set retries = {retries}

* The window and tmax of a point come from its neighbour: the previous load of the
* row, or the first point of the row above. A window that ends before the output
* settles is doubled, and a point whose transition is shorter than the one that set
* its tmax is run again with the finer tmax. The first point's transition also caps
* tmax, because the cell's internal nodes switch at about that speed whatever the load.
set row_delay = 0
set row_transition = 0
set row_ramp = 0
set i = 0
foreach ramp $ramps
  let ramp_end = $start + $ramp
  set ramp_end = "$&ramp_end"
  alter @vin[pwl] = [ 0 {in_from} $start {in_from} $ramp_end {in_to} ]
  set j = 0
  foreach load $loads
    alter cload c = $load

    * predicted window after the input's midpoint, and the transition that sets tmax
    if $j = 0
      if $i = 0
        let window = {first_window}
        let transition_low = $ramp
      else
        let window = 1.5 * ($row_delay + 3 * $row_transition) + ($ramp - $row_ramp) / 2
        let transition_low = $row_transition / 2
      end
    else
      let ratio = $load / $last_load
      let window = 1.5 * ($last_delay + 3 * $last_transition * ratio)
      let transition_low = $last_transition
    end
    if $i > 0 or $j > 0
      let transition_low = min(transition_low, {internal_ratio} * $first_transition)
    end
    let tmax = transition_low / $steps
    set window = "$&window"
    set tmax = "$&tmax"

    set status = 1
    set tries = 0
    while $tries < $retries
      let tries_next = $tries + 1
      set tries = "$&tries_next"
      let tstop = $start + $ramp / 2 + $window
      set tstop = "$&tstop"
      tran $tmax $tstop 0 $tmax

      * initial and final output levels
      let out_first = v({output})[0]
      let out_last = v({output})[length(v({output})) - 1]
      if abs(out_first - {out_from}) > {settle_band}
        set status = 2
        break
      end
      if abs(out_last - {out_to}) > {settle_band}
        let window_next = 2 * $window
        set window = "$&window_next"
        continue
      end

      meas tran cell_delay trig v({input}) val={in_level} {in_edge}=1 targ v({output}) val={out_level} {out_edge}=1
      meas tran cell_transition trig v({output}) val={slew_first} {out_edge}=1 targ v({output}) val={slew_second} {out_edge}=1
      set point_delay = "$&cell_delay"
      set point_transition = "$&cell_transition"

      * finer tmax when the transition came out shorter than predicted
      let tmax_needed = cell_transition / $steps
      if tmax_needed < $tmax / 1.5
        set tmax = "$&tmax_needed"
        continue
      end
      set status = 0
      break
    end

    echo status@{$i}_{$j} = $status
    echo runs@{$i}_{$j} = $tries
    if $status = 0
      echo delay@{$i}_{$j} = $point_delay
      echo transition@{$i}_{$j} = $point_transition
      set last_delay = "$point_delay"
      set last_transition = "$point_transition"
      if $i = 0 and $j = 0
        set first_transition = "$point_transition"
      end
      if $j = 0
        set row_delay = "$point_delay"
        set row_transition = "$point_transition"
        set row_ramp = "$ramp"
      end
    end
    set last_load = "$load"
    let j_next = $j + 1
    set j = "$&j_next"
  end
  let i_next = $i + 1
  set i = "$&i_next"
end
.endc
.end
