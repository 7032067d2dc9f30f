* The behavioural flop of standin_dff.spice with a trap that stops ngspice ("Timestep too small")
* in a trial where a slow data ramp is followed by a fast clock ramp. Two integrators count the
* time that CLK and D spend between 20 % and 80 % of the rail (1 V for 100 ps). Once CLK is at
* its new rail after less than 50 ps mid-rail and D has spent more than 50 ps there, node trap
* is driven to the opposite of its own level, which no Newton step can meet.
.subckt standin_abort CLK D VGND VNB VPB VPWR Q
abridge [CLK D] [clock_digital data_digital] threshold
adelay data_digital data_late delay_100p
aflop data_late clock_digital NULL NULL q_digital q_bar flop
aout [q_digital] [Q] output_bridge
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model delay_100p d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model output_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=10e-12 t_fall=10e-12)

* time mid-rail
bclock_count 0 clock_mid i = (v(CLK) > 0.36 && v(CLK) < 1.44) ? 10e-6 : 0
cclock_count clock_mid 0 1e-15
rclock_count clock_mid 0 1e12
bdata_count 0 data_mid i = (v(D) > 0.36 && v(D) < 1.44) ? 10e-6 : 0
cdata_count data_mid 0 1e-15
rdata_count data_mid 0 1e12

* trap
btrap trap 0 v = (v(CLK) > 1.7 && v(clock_mid) < 0.5 && v(data_mid) > 0.5) ? (v(trap) < 0.5 ? 1 : 0) : 0
rtrap trap 0 1k
.ends
