* edfxtp_1: a clock edge stores 0 with D low and DE high, D rises by a real edge, and DE falls
* against the next rising edge with D high and Q low, so Q must hold. A bisection of the setup
* between 0 and 1.2 ns. Written apart from the template; the test fills the fields.
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

vsupply vdd 0 {vdd}
xcell clk d de 0 0 vdd vdd q sky130_fd_sc_hd__edfxtp_1
cq q 0 5f
vclk clk 0 pwl({clock})
vd d 0 pwl(0 0 {d_start} 0 {d_end} {vdd})
vde de 0 pwl(0 {vdd} 1p {vdd} 2p {vdd})

.control
set num_threads=1
option noinit
save clk d de q
let ramp = {data_ramp}
let t_race = {t_race}
let window_from = {window_from}
* every vector is made before the first tran, in the const plot, so that it outlives the trials
let t_de = 0
let pass = 0
let q_end = 0
let excursion = 0
let q_before = 0
let corners = vector(6) * 0
let corners[1] = {vdd}
let corners[3] = {vdd}

* phase 0 low end, 1 high end, 2 halving
let lo = 0
let hi = 1.2e-9
let phase = 0
let done = 0
let low_passes = -1
let high_passes = -1
let stored_low = -1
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
  let t_de = t_race - x
  let corners[2] = t_de - ramp / 2
  let corners[4] = t_de + ramp / 2
  alter @vde[pwl] = corners
  tran 5p {stop} 0 5p
  * Q low over the nanosecond before the race's clock ramp: the storing edge stored 0
  if phase = 0
    let stored_low = 0
    let q_before = vecmax(abs(v(q)) * (time ge window_from - 1e-9) * (time le window_from))
    if q_before <= {glitch}
      let stored_low = 1
    end
  end
  let pass = 0
  let q_end = v(q)[length(v(q)) - 1]
  let excursion = vecmax(abs(v(q)) * (time ge window_from))
  if excursion <= {glitch} and q_end < {half_vdd}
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
echo stored_low = $&stored_low
echo low_passes = $&low_passes
echo high_passes = $&high_passes
echo setup = $&hi
.endc
.end
