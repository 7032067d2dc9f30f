* {title}
.lib "{models}" {section}
{driver_include}
.temp {temp}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* the driver's input, a rising then a falling ramp
vin in_ideal 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

* a kit driver into an ideal capacitor, altered per trial
{driver_ideal}
cideal ideal 0 {first_high}

.control
set num_threads=1

* the pins' delays and slews (s), in the order of the searches
set targets = ( {targets} )

* One search a quantity: bracket the capacitor from {first_low} F up, doubling the
* upper end, then regula falsi with the Illinois step until a step is below the resolution.
set q = 1
while $q < 5
  set target = $targets[$q]
  set phase = 0
  set low = {first_low}
  set high = {first_high}
  set c = $low
  set side = 0
  set doublings = 0
  set trials = 0
  set status = -1
  while $status < 0
    alter cideal c = $c
    tran {tmax} {stop} 0 {tmax}
    meas tran ideal_mid_rise when v(ideal)={mid_rise} rise=1
    meas tran ideal_mid_fall when v(ideal)={mid_fall} fall=1
    meas tran ideal_low_rise when v(ideal)={low_rise} rise=1
    meas tran ideal_high_rise when v(ideal)={high_rise} rise=1
    meas tran ideal_high_fall when v(ideal)={high_fall} fall=1
    meas tran ideal_low_fall when v(ideal)={low_fall} fall=1
    if $q = 1
      let value = ideal_mid_rise - {in_mid_rise}
    end
    if $q = 2
      let value = ideal_mid_fall - {in_mid_fall}
    end
    if $q = 3
      let value = ideal_high_rise - ideal_low_rise
    end
    if $q = 4
      let value = ideal_low_fall - ideal_high_fall
    end
    let f = value - $target
    set f = "$&f"
    let trials_next = $trials + 1
    set trials = "$&trials_next"

    if $phase = 0
      * the lower end must be lighter than the pins
      set f_low = $f
      if $f >= 0
        set status = 1
      else
        set phase = 1
        set c = $high
      end
    else
      if $phase = 1
        * the upper end doubles until it is heavier than the pins
        if $f <= 0
          set low = $c
          set f_low = $f
          let high_next = 2 * $high
          set high = "$&high_next"
          set c = $high
          let doublings_next = $doublings + 1
          set doublings = "$&doublings_next"
          if $doublings > {max_doublings}
            set status = 1
          end
        else
          set f_high = $f
          set phase = 2
        end
      else
        if $f < 0
          set low = $c
          set f_low = $f
          if $side = -1
            let f_high_next = $f_high / 2
            set f_high = "$&f_high_next"
          end
          set side = -1
        else
          set high = $c
          set f_high = $f
          if $side = 1
            let f_low_next = $f_low / 2
            set f_low = "$&f_low_next"
          end
          set side = 1
        end
      end
      if $phase = 2
        let c_next = $low - $f_low * ($high - $low) / ($f_high - $f_low)
        let step = abs(c_next - $c)
        set c = "$&c_next"
        if step <= {resolution} * c_next
          set status = 0
        else
          if $trials >= {max_trials}
            set status = 2
          end
        end
      end
    end
  end
  echo status@$q = $status
  echo trials@$q = $trials
  if $status = 0
    echo equivalent@$q = $c
  end
  let q_next = $q + 1
  set q = "$&q_next"
end
.endc
.end
