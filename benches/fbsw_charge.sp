ARMOS feedback switch, charge per transition of the steering pair at 5 MHz, with its real neighbours
.include ../cells/armos_bias.sp
.include ../cells/armos_vtoi.sp
.include ../cells/armos_fbsw.sp
.include ../cells/armos_integ.sp
.param vdd=1.8

* supplies, bias and reference
VDD vdda 0 {vdd}
VENA ena 0 {vdd}
VREFSRC vref_src 0 0.2
RVREF vref_src vref 1k
XBIAS vdda 0 ena ib_drv ib_vi vcm vcm_comp vcm_dump armos_bias
* stands in for the drive amplifier's bias input
XDRVLOAD ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVTOI vdda 0 ena vref ib_vi iref_out sum ib_int armos_vtoi

* The integrator held in reset keeps SUM at VCM, as during the settling phase.
XINTEG vdda 0 ena ib_int vcm sum out ena armos_integ
CSUM sum 0 0.15p

* steering pair between two ammeters
VIREFSENSE iref_out iref 0
XFBSW vdda 0 vcm_dump iref q qb sum_pin armos_fbsw
VSUMSENSE sum_pin sum 0

* complementary steering signals, 1 ns edges through 100 Ohm
VQSRC q_src 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
VQBSRC qb_src 0 PULSE({vdd} 0 50n 1n 1n 99n 200n)
RQ q_src q 100
RQB qb_src qb 100

.control
set num_threads=1
save i(VSUMSENSE) i(VIREFSENSE) v(vcm) v(xfbsw.dump)
* The window starts at 3.1 us. One from 7.3 us gave the same charge within 0.001 fC at every corner, with the
* run taking half as long again.
tran 0.02n 5.5u 0 0.05n

* Twelve whole periods after the bias has settled, each with one rising and one falling transition. The charge
* into SUM is compared with half the charge that the reference delivered over the same time.
meas tran q_sum integ i(VSUMSENSE) from=3.1u to=5.5u
meas tran q_ref integ i(VIREFSENSE) from=3.1u to=5.5u
meas tran dump_hi max v(xfbsw.dump) from=3.1u to=5.5u
meas tran dump_lo min v(xfbsw.dump) from=3.1u to=5.5u
meas tran vcm_avg avg v(vcm) from=3.1u to=5.5u
meas tran iref_avg avg i(VIREFSENSE) from=3.1u to=5.5u
let qerr_fc = (q_sum - q_ref/2)/24*1e15
let dump_dev_mv = 1e3*max(abs(dump_hi - vcm_avg), abs(dump_lo - vcm_avg))
let iref_ua = iref_avg*1e6
echo "qerr_fc = $&qerr_fc"
echo "dump_dev_mv = $&dump_dev_mv"
echo "iref_ua = $&iref_ua"
.endc
.end
