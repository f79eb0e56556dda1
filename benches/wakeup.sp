ARMOS analog wake-up: enable edge with the sensor selected, 100 kOhm sensor on a 10 pF pad
.include ../cells/armos_channel.sp
.include ../cells/armos_bias.sp
.include ../cells/armos_vtoi.sp
.include ../cells/armos_drive_amp.sp
.include ../cells/armos_chsel.sp
.include ../cells/armos_integ.sp
.include ../cells/armos_comp.sp
.include ../cells/armos_fbsw.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vddd=1.8
.param rsens=100k
.param tclk=200n tena=2u tend=24u

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench clock, enable and reference
VCLK clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VENA ena_src 0 pwl(0 0 {tena} 0 {tena + 1n} {vddd})
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* The sensor stays selected and the integrator in reset, as in the first settling phase of a sequence.
XBUF1 ena_src 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 0 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 0 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 vddd 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 vddd 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* sensor and external resistor with their pads
RSENS sns 0 {rsens}
CSNS sns 0 10p
RREXT rext 0 49.9k
CREXT rext 0 10p

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel
CQ q 0 10f

.tran 10n {tend}

.control
set num_threads=1
save v(sns) v(xch.gate)
run

* The pad voltage over the fixed sensor is the sensor current.
meas tran pad_final avg v(sns) from=22u to=24u
meas tran gate_final avg v(xch.gate) from=22u to=24u
let pad_error = abs(v(sns) - pad_final) - 0.005*pad_final
meas tran t_done when pad_error=0 cross=last
let gate_10 = 0.1*gate_final
let gate_20 = 0.2*gate_final
let gate_80 = 0.8*gate_final
let gate_90 = 0.9*gate_final
meas tran t_g10 when v(xch.gate)=gate_10 rise=1
meas tran t_g20 when v(xch.gate)=gate_20 rise=1
meas tran t_g80 when v(xch.gate)=gate_80 rise=1
meas tran t_g90 when v(xch.gate)=gate_90 rise=1

let t_wake_us = (t_done - 2e-6)*1e6
let t_bias_us = (t_g10 - 2e-6)*1e6
let t_slew_us = (t_g90 - t_g10)*1e6
let t_settle_us = (t_done - t_g90)*1e6
let slew_vus = 0.6*gate_final/(t_g80 - t_g20)/1e6
let i_sensor_ua = pad_final/100e3*1e6
print t_wake_us t_bias_us t_slew_us t_settle_us slew_vus i_sensor_ua
.endc
.end
