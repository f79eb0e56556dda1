ARMOS feedback switch, charge per transition of the steering pair at 5 MHz
* The reference is an ideal 14 uA source, so that every charge error comes from
* armos_fbsw itself: channel charge, gate feedthrough and the dump regulator.

VDD vdda 0 {vdd}
IREF vdda iref_src 14u
VIREFSENSE iref_src iref 0
RVCM_TOP vdda vcm 900k
RVCM_BOT vcm 0 900k
CVCM vcm 0 20p

* summing node held at VCM
ESUM sum_hold 0 vcm 0 1
VSUMSENSE sum sum_hold 0
XFBSW vdda 0 vcm iref q qb sum armos_fbsw

* complementary steering signals, 1 ns edges through 100 Ohm
VQSRC q_src 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
VQBSRC qb_src 0 PULSE({vdd} 0 50n 1n 1n 99n 200n)
RQ q_src q 100
RQB qb_src qb 100

.control
set num_threads=1
save i(VSUMSENSE) i(VIREFSENSE) v(vcm) v(xfbsw.dump)
tran 0.02n 3.1u 0 0.05n

* twelve whole periods, each with one rising and one falling transition
meas tran q_sum integ i(VSUMSENSE) from=0.7u to=3.1u
meas tran q_ref integ i(VIREFSENSE) from=0.7u to=3.1u
meas tran dump_hi max v(xfbsw.dump) from=0.7u to=3.1u
meas tran dump_lo min v(xfbsw.dump) from=0.7u to=3.1u
meas tran vcm_avg avg v(vcm) from=0.7u to=3.1u
meas tran dump_end1 find v(xfbsw.dump) at=2.649u
meas tran dump_end2 find v(xfbsw.dump) at=2.849u
let qerr_fc = (q_sum - q_ref/2)/24*1e15
let dump_dev_mv = 1e3*max(abs(dump_hi - vcm_avg), abs(dump_lo - vcm_avg))
let dump_settled_mv = 1e3*max(abs(dump_end1 - vcm_avg), abs(dump_end2 - vcm_avg))
echo "qerr_fc = $&qerr_fc"
echo "dump_dev_mv = $&dump_dev_mv"
echo "dump_settled_mv = $&dump_settled_mv"
.endc
.end
