* Behavioural flop with a known setup of 100 ps and hold of -100 ps: D passes a 100 ps
* digital delay before an ideal edge-triggered flop, and both inputs share one threshold.
.subckt standin_dff CLK D VGND VNB VPB VPWR Q
abridge [CLK D] [clock_digital data_digital] threshold
adelay data_digital data_late delay_100p
aflop data_late clock_digital NULL NULL q_digital q_bar flop
aout [q_digital] [Q] output_bridge
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model delay_100p d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model output_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=10e-12 t_fall=10e-12)
.ends
