* edfxtp_1 with DE falling before the clock, D high and Q low. A storing edge of the clock stores
* 0 with D low and DE high, the clock falls again, and D then rises by a ramp that ends before
* the race's clock edge.
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

vsupply vdd 0 {vdd}
xcell clk d de 0 0 vdd vdd q sky130_fd_sc_hd__edfxtp_1
cq q 0 5f

vd d 0 pwl(0 0 {d_start} 0 {d_end} {vdd})
vclk clk 0 pwl(0 0 {store_start} 0 {store_end} {vdd} {back_start} {vdd} {back_end} 0 {clock_start} 0 {clock_end} {vdd})
vde de 0 pwl(0 {vdd} 1p {vdd} 2p {vdd} 3p {vdd} 4p {vdd})

.control
set num_threads=1
option noinit
save clk de q

* 50 % times of DE's fall and return, one pair a trial
compose fall_at values {fall_at}
compose return_at values {return_at}
let ramp = {ramp}
let corners = vector(10) * 0
let corners[1] = {vdd}
let corners[3] = {vdd}
let corners[9] = {vdd}
let trial = 0
let trial_count = length(fall_at)
let excursion = 0
let q_end = 0
let t_end = 0

while trial < trial_count
  let corners[2] = fall_at[trial] - ramp / 2
  let corners[4] = fall_at[trial] + ramp / 2
  let corners[6] = return_at[trial] - ramp / 2
  let corners[8] = return_at[trial] + ramp / 2
  alter @vde[pwl] = corners
  tran 5p {stop} 0 5p

  * Q's largest distance from 0 V from the D edge's end on, as a share of the supply
  let excursion = vecmax(abs(v(q)) * (time ge {d_end})) / {vdd}
  let q_end = v(q)[length(v(q)) - 1]
  let t_end = time[length(time) - 1]
  echo excursion@$&trial = $&excursion
  echo q_end@$&trial = $&q_end
  echo t_end@$&trial = $&t_end
  let trial = trial + 1
end
.endc
.end
