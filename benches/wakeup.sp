ARMOS drive loop wake-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/armos_bias.sp
.include ../cells/armos_drive_amp.sp
.include ../cells/armos_chsel.sp

.param vdd=1.8
.param rsens=100000
.param t_ena=1u

* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VREFSRC vref_source 0 0.2
RREF vref_source inp 1k
VSUM sum 0 {vdd/2}

* enable edge at t_ena
VENA ena_source 0 pwl(0 0 {t_ena} 0 {t_ena+1n} {vdd})
RENA ena_source ena 100

* bias, with a diode standing in for the V-to-I bias input
XBIAS vdda vssa ena ib_drv ib_vi vcm armos_bias
XVTOILOAD ib_vi ib_vi vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sensor channel selected
VSELS sel_sns 0 {vdd}
VSELE sel_ext 0 0
VSELO sel_open 0 0

XAMP vdda vssa ena ib_drv inp inn gate armos_drive_amp
XCHSEL vdda vssa gate sense sum sns rext sel_open sel_ext sel_sns armos_chsel
VSENSE inn sense 0

* pads
RSNS sns 0 {rsens}
CSNS sns 0 10p
REXT rext 0 49.9k
CREXT rext 0 10p

.control
set num_threads=1
save gate sns
tran 5n 21u 0 10n
let pad_final = v(sns)[length(v(sns))-1]
let gate_final = v(gate)[length(v(gate))-1]
let pad_error = abs(v(sns)-pad_final) - 0.005*pad_final
let gate_10 = 0.1*gate_final
let gate_20 = 0.2*gate_final
let gate_80 = 0.8*gate_final
let gate_90 = 0.9*gate_final
meas tran t_done when pad_error=0 cross=last
meas tran t_g10 when v(gate)=gate_10 rise=1
meas tran t_g20 when v(gate)=gate_20 rise=1
meas tran t_g80 when v(gate)=gate_80 rise=1
meas tran t_g90 when v(gate)=gate_90 rise=1
let t_wake_us = (t_done - 1u)*1e6
let t_start_us = (t_g10 - 1u)*1e6
let t_slew_us = (t_g90 - t_g10)*1e6
let t_settle_us = (t_done - t_g90)*1e6
let slew_vus = 0.6*gate_final/(t_g80 - t_g20)/1e6
let i_sensor_ua = pad_final/100e3*1e6
print t_wake_us t_start_us t_slew_us t_settle_us slew_vus gate_final i_sensor_ua
.endc
.end
