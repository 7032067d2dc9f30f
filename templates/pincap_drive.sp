* {title}
.lib "{models}" {section}
{driver_include}
.include "{netlist}"
.temp {temp}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs held at their side state
{holds}

* the driver's input, a rising then a falling ramp
vin_pins in_pins 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

* a kit driver into {copies} copies of the pin
{driver_pins}
{copies_text}
.ic {ic}

.control
set num_threads=1
tran {tmax} {stop} 0 {tmax}
meas tran pins_mid_rise when v(pins)={mid_rise} rise=1
meas tran pins_mid_fall when v(pins)={mid_fall} fall=1
meas tran pins_low_rise when v(pins)={low_rise} rise=1
meas tran pins_high_rise when v(pins)={high_rise} rise=1
meas tran pins_high_fall when v(pins)={high_fall} fall=1
meas tran pins_low_fall when v(pins)={low_fall} fall=1
let delay_rise = pins_mid_rise - {in_mid_rise}
let delay_fall = pins_mid_fall - {in_mid_fall}
let slew_rise = pins_high_rise - pins_low_rise
let slew_fall = pins_low_fall - pins_high_fall
echo delay_rise = $&delay_rise
echo delay_fall = $&delay_fall
echo slew_rise = $&slew_rise
echo slew_fall = $&slew_fall
.endc
.end
