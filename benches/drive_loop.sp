ARMOS drive loop gain with its real neighbours
.include ../cells/armos_bias.sp
.include ../cells/armos_vtoi.sp
.include ../cells/armos_drive_amp.sp
.include ../cells/armos_chsel.sp
.include ../cells/armos_integ.sp
.include ../cells/armos_fbsw.sp

.param vdd=1.8
.param rsens=100000

* supplies, enable and reference
VDDA vdda 0 {vdd}
VENA ena 0 {vdd}
VREFSRC vref_source 0 0.2
RREF vref_source vref 1k

* The sensor is selected, the integrator holds SUM in reset, and Q high steers Iref into SUM.
XBIAS vdda 0 ena ib_drv ib_vi vcm vcm_comp vcm_dump armos_bias
XVTOI vdda 0 ena vref ib_vi iref sum ib_int armos_vtoi
XAMP vdda 0 ena ib_drv vref inn gate armos_drive_amp
XCHSEL vdda 0 gate sense sum sns rext 0 0 vdda armos_chsel
XINTEG vdda 0 ena ib_int vcm sum out ena armos_integ
XFBSW vdda 0 vcm_dump iref vdda 0 sum armos_fbsw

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
save inn sense gate sns
op
let gate_v = v(gate)
let pad_v = v(sns)
print gate_v pad_v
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
