* dfxtp_4 with its old value 1 stored by a running clock, then D falling against the last rising
* edge: t_ref, then a bisection of the setup between 0 and 0.5 ns. Written apart from the
* template; the test fills the fields.
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

vsupply vdd 0 {vdd}
xcell clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_4
cq q 0 5f
vclk clk 0 pwl({clock})
vd d 0 pwl(0 {vdd} 1p {vdd} 2p {vdd})

.control
set num_threads=1
option noinit
save clk d q
let ramp = {ramp}
let t_race = {t_race}
* Q's crossings are taken from 1 ns before the race's edge on
let from = t_race - 1e-9
* every vector is made before the first tran, in the const plot, so that it outlives the trials
let t_ref = 0
let t_d = 0
let pass = 0
let q_end = 0
let tcq = 0
let corners = vector(6) * 0
* the bracket's ends, then halving to the resolution; phase 0 low end, 1 high end, 2 halving
let lo = 0
let hi = 0.5e-9
let phase = 0
let done = 0
let low_passes = -1
let high_passes = -1
let x = 0
let corners[1] = {vdd}
let corners[3] = {vdd}

* t_ref: D falls 2 ns before the race's edge
let t_d = t_race - 2e-9
let corners[2] = t_d - ramp / 2
let corners[4] = t_d + ramp / 2
alter @vd[pwl] = corners
tran 5p {stop} 0 5p
meas tran tref_q when v(q)={half_vdd} fall=1 td=$&from
let t_ref = tref_q - t_race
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
  let t_d = t_race - x
  let corners[2] = t_d - ramp / 2
  let corners[4] = t_d + ramp / 2
  alter @vd[pwl] = corners
  tran 5p {stop} 0 5p
  let pass = 0
  let q_end = v(q)[length(v(q)) - 1]
  if q_end < {settled}
    meas tran q_first when v(q)={half_vdd} fall=1 td=$&from
    meas tran q_last when v(q)={half_vdd} fall=last td=$&from
    let tcq = q_first - t_race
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
echo low_passes = $&low_passes
echo high_passes = $&high_passes
echo setup = $&hi
.endc
.end
