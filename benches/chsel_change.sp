ARMOS channel change with the drive loop running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/armos_bias.sp
.include ../cells/armos_drive_amp.sp
.include ../cells/armos_chsel.sp

.param vdd=1.8
.param rsens=100000
.param rext=49.9k
.param t_ext=10u
.param t_sns=30u

* supplies and bias; a diode stands in for the V-to-I bias input
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VENA ena 0 {vdd}
XBIAS vdda vssa ena ib_drv ib_vi vcm armos_bias
XVTOILOAD ib_vi ib_vi vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VREFSRC vref_source 0 0.2
RREF vref_source inp 1k
VSUM sum 0 {vdd/2}

* open, then Rext at t_ext, then the sensor at t_sns
VSELO sel_open_source 0 pwl(0 {vdd} {t_ext} {vdd} {t_ext+1n} 0)
VSELE sel_ext_source 0 pwl(0 0 {t_ext} 0 {t_ext+1n} {vdd} {t_sns} {vdd} {t_sns+1n} 0)
VSELS sel_sns_source 0 pwl(0 0 {t_sns} 0 {t_sns+1n} {vdd})
RSELO sel_open_source sel_open 100
RSELE sel_ext_source sel_ext 100
RSELS sel_sns_source sel_sns 100

XAMP vdda vssa ena ib_drv inp inn gate armos_drive_amp
XCHSEL vdda vssa gate sense sum sns rext sel_open sel_ext sel_sns armos_chsel
VSENSE inn sense 0

* pads
RSNS sns 0 {rsens}
CSNS sns 0 10p
REXT rext 0 {rext}
CREXT rext 0 10p

.control
set num_threads=1
save gate sns rext
tran 5n 50u 0 10n
meas tran rext_final find v(rext) at=29.9u
meas tran sns_final find v(sns) at=49.9u
let rext_error = abs(v(rext)-rext_final) - 0.0005*rext_final
let sns_error = abs(v(sns)-sns_final) - 0.0005*sns_final
meas tran t_ext_done when rext_error=0 cross=last from=10u to=29.9u
meas tran t_sns_done when sns_error=0 cross=last from=30u to=49.9u
meas tran gate_open find v(gate) at=9.9u
meas tran gate_ext find v(gate) at=29.9u
let gate_low = gate_open + 0.2*(gate_ext - gate_open)
let gate_high = gate_open + 0.8*(gate_ext - gate_open)
meas tran t_gate_low when v(gate)=gate_low rise=1 from=10u
meas tran t_gate_high when v(gate)=gate_high rise=1 from=10u
let slew_vus = 0.6*(gate_ext - gate_open)/(t_gate_high - t_gate_low)/1e6
let t_open_to_ext_us = (t_ext_done - 10u)*1e6
let t_ext_to_sns_us = (t_sns_done - 30u)*1e6
let t_change_us = max(t_open_to_ext_us, t_ext_to_sns_us)
print t_open_to_ext_us t_ext_to_sns_us t_change_us slew_vus
.endc
.end
