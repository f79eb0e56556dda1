ARMOS channel, one 256-cycle count of a 20 kOhm sensor
.param select_sensor=1
.param tmax=10n
.include channel_cells.sp
.include channel_common.sp

* reference probe
* A second bias and reference of this corner on a supply of their own, loaded like the channel's by a feedback
* switch with Q high, give Iref at the IREF port. No net inside the drawn reference is read.
VDDA_PROBE vdda_probe 0 {vdd}
XPROBE_BIAS vdda_probe 0 ena probe_ib_drv probe_ib_vi probe_vcm probe_vcm_comp probe_vcm_dump armos_bias
XPROBE_VTOI vdda_probe 0 ena vref probe_ib_vi probe_iref_out probe_sum probe_ib_int armos_vtoi
VPROBE_IREF probe_iref_out probe_iref 0
XPROBE_FBSW vdda_probe 0 probe_vcm_dump probe_iref vdda_probe 0 probe_sum armos_fbsw
VPROBE_SUM probe_sum 0 {vdd/2}
* stand in for the drive amplifier's and the integrator's bias inputs
XPROBE_DRVLOAD probe_ib_drv probe_ib_drv vdda_probe vdda_probe sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPROBE_INTLOAD probe_ib_int probe_ib_int 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.save i(VPROBE_IREF)

.control
meas tran iref_avg avg i(VPROBE_IREF) from=$&t0 to=$&t1
let iref_ua = 1e6*iref_avg
print iref_ua
.endc
.end
