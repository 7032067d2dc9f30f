* {title}
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs held at their side state
{holds}

* pin bias, altered per point, with a unit small signal
vpin {pin} 0 dc 0 ac 1

xdut {connections} {cell}

.nodeset {nodeset}

.control
set num_threads=1

* Small-signal capacitance Im(Y)/omega at each bias from 0 to vdd, averaged over the
* swing with the trapezoid rule. In the quasi-static limit this equals the charge
* drawn by a slow ramp divided by the swing.
set points = {points}
set k = 0
set area = 0
set previous = 0
while $k < $points
  let bias = {vdd} * $k / ($points - 1)
  set bias = "$&bias"
  alter vpin dc = $bias
  ac lin 1 {frequency} {frequency}
  let c_point = -imag(i(vpin)) / (2 * pi * {frequency})
  set c_point = "$&c_point"
  echo c_bias@{$k} = $c_point
  if $k > 0
    let area_next = $area + ($previous + $c_point) / 2 * {vdd} / ($points - 1)
    set area = "$&area_next"
  end
  set previous = "$c_point"
  let k_next = $k + 1
  set k = "$&k_next"
end
let c_swing = $area / {vdd}
echo ac_capacitance = $&c_swing
.endc
.end
