ARMOS V-to-I reference loop gain with its real neighbours
.include ../cells/armos_bias.sp
.include ../cells/armos_vtoi.sp
.include ../cells/armos_fbsw.sp
.include ../cells/armos_integ.sp
.param vdd=1.8

* supplies and bias
VDD vdda 0 {vdd}
VENA ena 0 {vdd}
VREFSRC vref_src 0 DC 0.2 AC 1
RVREF vref_src vref 1k
XBIAS vdda 0 ena ib_drv ib_vi vcm vcm_comp vcm_dump armos_bias
* stands in for the drive amplifier's bias input
XDRVLOAD ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference loaded by the steering pair with Q high, SUM held by the integrator in reset
XVTOI vdda 0 ena vref ib_vi iref_out sum ib_int armos_vtoi
VIREFSENSE iref_out iref 0
XFBSW vdda 0 vcm_dump iref vdda 0 sum armos_fbsw
XINTEG vdda 0 ena ib_int vcm sum out ena armos_integ

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(xvtoi.vfb) i(VIREFSENSE)

* Iref at the IREF port from a transient average. A device probe would not survive extraction,
* which renumbers the devices.
tran 10n 10u
meas tran iref_avg avg i(VIREFSENSE) from=5u to=10u
meas tran vfb_avg avg v(xvtoi.vfb) from=5u to=10u
meas tran vref_avg avg v(vref) from=5u to=10u
let iref_ua = iref_avg*1e6
let vos_mv = 1e3*(vfb_avg - vref_avg)
echo "iref_ua = $&iref_ua"
echo "vos_mv = $&vos_mv"

* The loop is a unity follower from VREF to the Rref node, so the loop gain
* follows from the closed-loop response as T = H/(1-H). The amplifier's
* common-mode gain is the only error term.
ac dec 40 10 1g
let h = v(xvtoi.vfb)/v(vref)
let loop_gain = h/(1 - h)

* measure.py finds the crossover and the phase margin
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
wrdata loop.txt loop_re loop_im
.endc
.end
