* timed path: a rising and a falling port ramp through sky130_fd_sc_hd__clkbuf_2 into the CLK pins of eight dfxtp_4
.lib "{models}" {section}
.include "{buffer_netlist}"
.include "{flop_netlist}"
.temp {temp}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* port ramps, the falling one after Q has settled, and data levels
vclk clk_in 0 pwl(0 0 {start} 0 {ramp_end} {vdd} {fall_start} {vdd} {fall_end} 0)
vhigh d_high 0 {vdd}
vlow d_low 0 0

* the circuit of the timed_path Verilog netlist
xclock_buffer clk_in vgnd vgnd vpwr vpwr clk_buf sky130_fd_sc_hd__clkbuf_2
xrise_flop clk_buf d_high vgnd vgnd vpwr vpwr q_rise sky130_fd_sc_hd__dfxtp_4
xfall_flop clk_buf d_low vgnd vgnd vpwr vpwr q_fall sky130_fd_sc_hd__dfxtp_4
xload_flop2 clk_buf d_high vgnd vgnd vpwr vpwr q_load2 sky130_fd_sc_hd__dfxtp_4
xload_flop3 clk_buf d_high vgnd vgnd vpwr vpwr q_load3 sky130_fd_sc_hd__dfxtp_4
xload_flop4 clk_buf d_high vgnd vgnd vpwr vpwr q_load4 sky130_fd_sc_hd__dfxtp_4
xload_flop5 clk_buf d_low vgnd vgnd vpwr vpwr q_load5 sky130_fd_sc_hd__dfxtp_4
xload_flop6 clk_buf d_low vgnd vgnd vpwr vpwr q_load6 sky130_fd_sc_hd__dfxtp_4
xload_flop7 clk_buf d_low vgnd vgnd vpwr vpwr q_load7 sky130_fd_sc_hd__dfxtp_4
cload_rise q_rise 0 {load}
cload_fall q_fall 0 {load}

* Every flop holds the opposite of its D, so all eight switch on the edge
* (a_891_413 is IQ, a_1062_300 is its complement, Q follows IQ).
.ic v(xrise_flop.a_891_413)=0 v(xrise_flop.a_1062_300)={vdd} v(q_rise)=0
+ v(xload_flop2.a_891_413)=0 v(xload_flop2.a_1062_300)={vdd} v(q_load2)=0
+ v(xload_flop3.a_891_413)=0 v(xload_flop3.a_1062_300)={vdd} v(q_load3)=0
+ v(xload_flop4.a_891_413)=0 v(xload_flop4.a_1062_300)={vdd} v(q_load4)=0
+ v(xfall_flop.a_891_413)={vdd} v(xfall_flop.a_1062_300)=0 v(q_fall)={vdd}
+ v(xload_flop5.a_891_413)={vdd} v(xload_flop5.a_1062_300)=0 v(q_load5)={vdd}
+ v(xload_flop6.a_891_413)={vdd} v(xload_flop6.a_1062_300)=0 v(q_load6)={vdd}
+ v(xload_flop7.a_891_413)={vdd} v(xload_flop7.a_1062_300)=0 v(q_load7)={vdd}

.control
set num_threads=1
tran {step} {stop} 0 {step}

* Q levels before the rising edge and before the falling one
meas tran rise_before find v(q_rise) at={start}
meas tran fall_before find v(q_fall) at={start}
meas tran rise_after find v(q_rise) at={fall_start}
meas tran fall_after find v(q_fall) at={fall_start}

* measurements are named apart from the echoed results
meas tran measured_port_to_clk trig v(clk_in) val={mid} rise=1 targ v(clk_buf) val={mid} rise=1
meas tran measured_port_to_clk_fall trig v(clk_in) val={mid} fall=1 targ v(clk_buf) val={mid} fall=1
meas tran measured_clk_slew trig v(clk_buf) val={slew_low} rise=1 targ v(clk_buf) val={slew_high} rise=1
let port_to_clk = measured_port_to_clk * 1e9
let port_to_clk_fall = measured_port_to_clk_fall * 1e9
let clk_slew = measured_clk_slew * 1e9
echo port_to_clk = $&port_to_clk
echo port_to_clk_fall = $&port_to_clk_fall
echo clk_slew = $&clk_slew

if rise_before < {slew_low} and rise_after > {slew_high}
  meas tran measured_clk_to_q_rise trig v(clk_buf) val={mid} rise=1 targ v(q_rise) val={mid} rise=1
  meas tran measured_port_to_q_rise trig v(clk_in) val={mid} rise=1 targ v(q_rise) val={mid} rise=1
  let clk_to_q_rise = measured_clk_to_q_rise * 1e9
  let port_to_q_rise = measured_port_to_q_rise * 1e9
  echo clk_to_q_rise = $&clk_to_q_rise
  echo port_to_q_rise = $&port_to_q_rise
end
if fall_before > {slew_high} and fall_after < {slew_low}
  meas tran measured_clk_to_q_fall trig v(clk_buf) val={mid} rise=1 targ v(q_fall) val={mid} fall=1
  meas tran measured_port_to_q_fall trig v(clk_in) val={mid} rise=1 targ v(q_fall) val={mid} fall=1
  let clk_to_q_fall = measured_clk_to_q_fall * 1e9
  let port_to_q_fall = measured_port_to_q_fall * 1e9
  echo clk_to_q_fall = $&clk_to_q_fall
  echo port_to_q_fall = $&port_to_q_fall
end
.endc
.end
