* clock-to-output stand-in: Q follows a fixed rising wave when D is high and a falling
* wave when D is low, whatever the clock does
.subckt standin_ff CLK D VGND VNB VPB VPWR Q
vrise rise_wave VGND pwl(0 0 200p 0 210p 0.36 240p 0.9 300p 1.44 400p 1.8)
vfall fall_wave VGND pwl(0 1.8 200p 1.8 215p 1.44 260p 0.9 330p 0.36 450p 0)
bq Q VGND v = v(D, VGND) > 0.9 ? v(rise_wave, VGND) : v(fall_wave, VGND)
rstore store VGND 1k
rstore_n store_n VGND 1k
rclk CLK VGND 1meg
.ends

* pin capacitance stand-in: 2 fF to ground on D, and 0.5 fF to the supply behind 200 kohm,
* whose 100 ps time constant leaves part of its charge for after the ramp
.subckt standin_cap CLK D VGND VNB VPB VPWR Q
cground D VGND 2f
rslow D slow 200k
csupply slow VPWR 0.5f
cclock CLK VGND 1f
rq Q VGND 1meg
rstore store VGND 1k
rstore_n store_n VGND 1k
.ends

* unequal edges stand-in: D is a reverse-biased junction of 2 fF at zero bias (vj 0.7 V,
* m 0.5), whose capacitance falls as D rises, so the charge up to the midpoint is larger
* on the rising edge than on the falling one
.subckt standin_junction CLK D VGND VNB VPB VPWR Q
djunction VGND D junction
cclock CLK VGND 1f
rq Q VGND 1meg
rstore store VGND 1k
rstore_n store_n VGND 1k
.ends
.model junction d (is=1e-18 cjo=2f vj=0.7 m=0.5 tnom=25)

* driver stand-in: an ideal copy of its input behind 2 kohm
.subckt standin_driver A VGND VNB VPB VPWR X
edrive drive VGND A VGND 1
rdrive drive X 2k
.ends

* clear stand-in: Q falls along a fixed wave once RESET_B is below its midpoint, through
* 80, 50, 20% at 220, 250, 310 ps, and stays high while RESET_B is high
.subckt standin_clear CLK D RESET_B VGND VNB VPB VPWR Q
vfall fall_wave VGND pwl(0 1.8 205p 1.8 220p 1.44 250p 0.9 310p 0.36 420p 0)
bq Q VGND v = v(RESET_B, VGND) < 0.9 ? v(fall_wave, VGND) : 1.8
rstore store VGND 1k
rstore_n store_n VGND 1k
rclk CLK VGND 1meg
rd D VGND 1meg
.ends

* preset stand-in: Q rises along a fixed wave once SET_B is below its midpoint, through
* 20, 50, 80% at 225, 270, 345 ps, and stays low while SET_B is high
.subckt standin_preset CLK D SET_B VGND VNB VPB VPWR Q
vrise rise_wave VGND pwl(0 0 205p 0 225p 0.36 270p 0.9 345p 1.44 450p 1.8)
bq Q VGND v = v(SET_B, VGND) < 0.9 ? v(rise_wave, VGND) : 0
rstore store VGND 1k
rstore_n store_n VGND 1k
rclk CLK VGND 1meg
rd D VGND 1meg
.ends
