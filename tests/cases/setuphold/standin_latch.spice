* Behavioural latch, open while GATE_N is low, with a known setup of 100 ps, hold of -100 ps
* and open D-to-Q of 150 ps: D passes a 101 ps digital delay and the enable a 1 ps inverter,
* both after a 1 ps threshold bridge, and the latch adds 42 + 1 ps and the output bridge half
* of its 10 ps ramp.
.subckt standin_latch D GATE_N VGND VNB VPB VPWR Q
abridge [GATE_N D] [gate_digital data_digital] threshold
aopen gate_digital enable_digital invert
adelay data_digital data_late delay_101p
alatch data_late enable_digital NULL NULL q_digital q_bar latch
aout [q_digital] [Q] output_bridge
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model delay_101p d_buffer(rise_delay=101e-12 fall_delay=101e-12)
.model latch d_dlatch(data_delay=42e-12 enable_delay=42e-12 set_delay=42e-12 reset_delay=42e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model output_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=10e-12 t_fall=10e-12)
.ends
