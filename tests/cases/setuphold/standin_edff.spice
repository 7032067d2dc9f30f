* Behavioural enable flop: the next state (D&DE) | (Q&!DE) passes a 100 ps digital delay before
* an ideal edge-triggered flop, and every input shares one threshold. Its ends are near the
* plain stand-in's, moved by the gates' 1 ps delays.
.subckt standin_edff CLK D DE VGND VNB VPB VPWR Q
abridge [CLK D DE] [clock_digital d_digital de_digital] threshold
aand_d [d_digital de_digital] pick_d and_gate
ainv de_digital de_low inverter
aand_q [q_digital de_low] keep_q and_gate
aor [pick_d keep_q] next_digital or_gate
adelay next_digital next_late delay_100p
aflop next_late clock_digital NULL NULL q_digital q_bar flop
aout [q_digital] [Q] output_bridge
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_gate d_or(rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model delay_100p d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model output_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=10e-12 t_fall=10e-12)
.ends
