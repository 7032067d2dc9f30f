* {title}
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs held at their side state
{holds}

* pin ramp up, settle, ramp down, settle
vpin {pin} 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

xdut {connections} {cell}

.ic {ic}

.control
set num_threads=1
tran {tmax} {stop} 0 {tmax}

* Charge drawn from the ramp's start up to the pin's input threshold. The charge that
* internal nodes draw after that point (Miller charge of the clock inverters) does not
* slow the driver's edge at the threshold, so it is left out.
meas tran charge_rise integ i(vpin) from={rise_start} to={rise_mid}
meas tran charge_fall integ i(vpin) from={fall_start} to={fall_mid}

* each edge must have settled before the next one, so the whole window is checked
meas tran window_rise integ i(vpin) from={rise_start} to={fall_start}
meas tran window_fall integ i(vpin) from={fall_start} to={stop}
meas tran tail_rise integ i(vpin) from={rise_tail} to={fall_start}
meas tran tail_fall integ i(vpin) from={fall_tail} to={stop}

* the source delivers charge on the rising ramp (negative branch current) and takes it back on the falling one
if charge_rise >= 0 or charge_fall <= 0 or window_rise >= 0 or window_fall <= 0
  echo status = 2
else
  if abs(tail_rise) > {tail_limit} * abs(window_rise) or abs(tail_fall) > {tail_limit} * abs(window_fall)
    echo status = 1
  else
    let c_rise = abs(charge_rise) / {rise_swing}
    let c_fall = abs(charge_fall) / {fall_swing}
    let c_mean = (c_rise + c_fall) / 2
    echo status = 0
    echo rise_capacitance = $&c_rise
    echo fall_capacitance = $&c_fall
    echo capacitance = $&c_mean
  end
end
.endc
.end
