* edfxtp_1: a clock edge stores 1 with D high and DE high, D falls by a real edge and settles,
* DE falls a lead after D's ramp ends and its ramp ends a lead before the race's clock ramp, so
* the flop holds Q high whatever D is, and DE rises again at the hold. A bisection of the hold
* between {hold_low} and {hold_high} s. Written apart from the template; the test fills the fields.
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
let t_race = {t_race}
let de_fall = {de_fall}
let watch_from = {watch_from}
* every vector is made before the first tran, in the const plot, so that it outlives the trials
let t_de = 0
let pass = 0
let q_end = 0
let distance = 0
let q_before = 0
let corners = vector(10) * 0
let corners[1] = {vdd}
let corners[2] = de_fall
let corners[3] = {vdd}
let corners[4] = de_fall + ramp
let corners[5] = 0
let corners[7] = 0
let corners[9] = {vdd}

* phase 0 low end, 1 high end, 2 halving
let lo = {hold_low}
let hi = {hold_high}
let phase = 0
let done = 0
let low_passes = -1
let high_passes = -1
let stored_high = -1
let x = 0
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
  * DE's rising 50 % point at the hold after the clock's 50 % point
  let t_de = t_race + x
  let corners[6] = t_de - ramp / 2
  let corners[8] = t_de + ramp / 2
  alter @vde[pwl] = corners
  tran 5p {stop} 0 5p
  * Q high from the clock's return to DE's falling edge: the storing edge stored 1 and D's edge
  * did not reach Q
  if phase = 0
    let stored_high = 0
    let q_before = vecmax(abs(v(q) - {vdd}) * (time ge {back_end}) * (time le de_fall))
    if q_before <= {glitch}
      let stored_high = 1
    end
  end
  let pass = 0
  let q_end = v(q)[length(v(q)) - 1]
  let distance = vecmax(abs(v(q) - {vdd}) * (time ge watch_from))
  if distance <= {glitch} and q_end > {half_vdd}
    let pass = 1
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
echo hold = $&hi
.endc
.end
