* edfxtp_1: a clock edge stores 1 with D high and DE high. DE falls from the clock's return, so
* that the flop holds Q, and D falls input_lead after DE's ramp ends, as in a chip whose enable is
* low while its data pin changes. DE then rises setup before the race's clock edge: t_ref with
* DE's ramp ending select_lead before the clock's ramp starts, then a bisection of the setup
* between {setup_low} and {setup_high} s. Written apart from the template; the test fills the fields.
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

vsupply vdd 0 {vdd}
xcell clk d de 0 0 vdd vdd q sky130_fd_sc_hd__edfxtp_1
cq q 0 5f
vclk clk 0 pwl({clock})
vd d 0 pwl(0 {vdd} {d_start} {vdd} {d_end} 0)
vde de 0 pwl(0 {vdd} 1p {vdd} 2p {vdd} 3p {vdd} 4p {vdd})

.control
set num_threads=1
option noinit
save clk d de q
let ramp = {data_ramp}
let t_clock = {t_clock}
let race_start = {race_start}
let de_fall = {de_fall}
* every vector is made before the first tran, in the const plot, so that it outlives the trials
let t_ref = 0
let t_de = 0
let pass = 0
let q_end = 0
let tcq = 0
let q_before = 0
let stored_high = 0
let corners = vector(10) * 0
let corners[1] = {vdd}
let corners[2] = de_fall
let corners[3] = {vdd}
let corners[4] = de_fall + ramp
let corners[5] = 0
let corners[7] = 0
let corners[9] = {vdd}
* the bracket's ends, then halving to the resolution; phase 0 low end, 1 high end, 2 halving
let lo = {setup_low}
let hi = {setup_high}
let phase = 0
let done = 0
let low_passes = -1
let high_passes = -1
let x = 0

* t_ref: DE's rising ramp starts at race_start and ends select_lead before the clock's ramp
let t_de = {t_de_ample}
let corners[6] = t_de - ramp / 2
let corners[8] = t_de + ramp / 2
alter @vde[pwl] = corners
tran 5p {stop} 0 5p
* Q high from the clock's return to race_start: the storing edge stored 1 and D's edge did not
* reach Q
let q_before = vecmax(abs(v(q) - {vdd}) * (time ge {back_end}) * (time le race_start))
if q_before <= {settled}
  let stored_high = 1
end
meas tran tref_q when v(q)={half_vdd} fall=1 td=$&race_start
let t_ref = tref_q - t_clock
echo t_ref = $&t_ref

while done = 0
  if phase = 0
    let x = lo
  end
  if phase = 1
    let x = hi
  end
  if phase = 2
    let x = (lo + hi) / 2
  end
  * DE's rising 50 % point setup before the clock's 50 % point
  let t_de = t_clock - x
  let corners[6] = t_de - ramp / 2
  let corners[8] = t_de + ramp / 2
  alter @vde[pwl] = corners
  tran 5p {stop} 0 5p
  let pass = 0
  let q_end = v(q)[length(v(q)) - 1]
  if q_end < {settled}
    meas tran q_first when v(q)={half_vdd} fall=1 td=$&race_start
    meas tran q_last when v(q)={half_vdd} fall=last td=$&race_start
    let tcq = q_first - t_clock
    if q_first = q_last and tcq <= t_ref * (1 + {pushout})
      let pass = 1
    end
  end
  if phase = 2
    if pass = 1
      let hi = x
    else
      let lo = x
    end
    if hi - lo <= {resolution}
      let done = 1
    end
  end
  if phase = 1
    let high_passes = pass
    let phase = 2
    if low_passes <> 0 or high_passes <> 1
      let done = 1
    end
  end
  if phase = 0
    let low_passes = pass
    let phase = 1
  end
end
echo stored_high = $&stored_high
echo low_passes = $&low_passes
echo high_passes = $&high_passes
echo setup = $&hi
.endc
.end
