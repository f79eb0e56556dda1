* fbsw_step: armos_fbsw steering the armos_vtoi reference at 5 MHz
.include ../cells/armos_vtoi.sp
.include ../cells/armos_fbsw.sp
.param vdd=1.8

* supplies and bias
VDD vdda 0 {vdd}
VENA ena 0 {vdd}
VREFSRC vref_src 0 0.2
RVREF vref_src vref 1k
IBVI ib_vi 0 1u
RVCM_TOP vdda vcm 900k
RVCM_BOT vcm 0 900k
CVCM vcm 0 20p

* summing node held at VCM, integrator bias load
ESUM sum_hold 0 vcm 0 1
VSUMSENSE sum sum_hold 0
VINT ib_int 0 {vdd/2}

* reference and steering pair, IREF sensed between them
XVTOI vdda 0 ena vref ib_vi iref_out sum ib_int armos_vtoi
VIREFSENSE iref_out iref 0
XFBSW vdda 0 vcm iref q qb sum_pin armos_fbsw
VFBSWSENSE sum_pin sum 0

* complementary steering signals, 1 ns edges through 100 Ohm
VQSRC q_src 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
VQBSRC qb_src 0 PULSE({vdd} 0 50n 1n 1n 99n 200n)
RQ q_src q 100
RQB qb_src qb 100

.control
set num_threads=1
save i(VFBSWSENSE) i(VIREFSENSE) v(vcm) v(xfbsw.dump)
tran 0.02n 3.1u 0 0.05n

* twelve whole periods from mid Q-high to mid Q-high
let periods = 12
meas tran q_sum integ i(VFBSWSENSE) from=0.7u to=3.1u
meas tran q_ref integ i(VIREFSENSE) from=0.7u to=3.1u
meas tran iref_avg avg i(VIREFSENSE) from=0.7u to=3.1u
meas tran dump_hi max v(xfbsw.dump) from=0.7u to=3.1u
meas tran dump_lo min v(xfbsw.dump) from=0.7u to=3.1u
meas tran vcm_avg avg v(vcm) from=0.7u to=3.1u

* dump node at the end of two dump phases
meas tran dump_end1 find v(xfbsw.dump) at=2.649u
meas tran dump_end2 find v(xfbsw.dump) at=2.849u

* each period holds one rising and one falling transition
let qerr_fc = (q_sum - q_ref/2)/(2*periods)*1e15
let dump_dev_mv = 1e3*max(abs(dump_hi - vcm_avg), abs(dump_lo - vcm_avg))
let dump_settled_mv = 1e3*max(abs(dump_end1 - vcm_avg), abs(dump_end2 - vcm_avg))
let iref_ua = iref_avg*1e6
echo "qerr_fc = $&qerr_fc"
echo "dump_dev_mv = $&dump_dev_mv"
echo "dump_settled_mv = $&dump_settled_mv"
echo "iref_ua = $&iref_ua"
.endc
.end
