ARMOS drive loop gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/armos_bias.sp
.include ../cells/armos_drive_amp.sp
.include ../cells/armos_chsel.sp

.param vdd=1.8
.param rsens=100000

* supplies and bias; a diode stands in for the V-to-I bias input
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VENA ena 0 {vdd}
XBIAS vdda vssa ena ib_drv ib_vi vcm armos_bias
XVTOILOAD ib_vi ib_vi vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VREFSRC vref_source 0 0.2
RREF vref_source inp 1k
VSUM sum 0 {vdd/2}

* sensor channel selected
VSELS sel_sns 0 {vdd}
VSELE sel_ext 0 0
VSELO sel_open 0 0

XAMP vdda vssa ena ib_drv inp inn gate armos_drive_amp
XCHSEL vdda vssa gate sense sum sns rext sel_open sel_ext sel_sns armos_chsel

* pads
RSNS sns 0 {rsens}
CSNS sns 0 10p
REXT rext 0 49.9k
CREXT rext 0 10p

* loop broken at the amplifier's sense input; the gate input makes the series injection exact
VINJ inn sense dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inn sense gate sns i(vdda)
op
let idd_ua = -i(vdda)*1e6
let gate_v = v(gate)
let pad_v = v(sns)
print idd_ua gate_v pad_v
ac dec 50 1 100meg
let loop = -v(sense)/v(inn)
let amp = -v(gate)/v(inn)
let amp_db = db(amp)
meas ac amp_gain_db find amp_db at=10
print amp_gain_db

* measure.py finds the crossover and the phase margin
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
.endc
.end
