ARMOS integrator loop gain with Cint feedback and comparator load
.include ../cells/armos_integ.sp
.include ../cells/armos_fbsw.sp
.include ../cells/armos_vtoi.sp
.include ../cells/armos_bias.sp
.include ../cells/armos_comp.sp
.param vdd=1.8

* supplies and controls
VDD vdda 0 {vdd}
VENA ena 0 {vdd}
VRST int_rst 0 0
VCLK clk 0 0

* reference and bias cells around the integrator, with the feedback switch dumping
VVREF vref_src 0 0.2
RVREF vref_src vref 1k
XBIAS vdda 0 ena ib_drv ib_vi vcm_div vcm_comp vcm_dump armos_bias
XDRVLOAD ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVTOI vdda 0 ena vref ib_vi iref sum ib_int armos_vtoi
XFBSW vdda 0 vcm_dump iref 0 vdda sum armos_fbsw

* loop-break fixture
* Cint closes the loop inside the cell, so the test signal goes into the non-inverting input. The amplifier sees
* only VCM - SUM, so SUM/(VCM - SUM) is the return ratio with every load in place. The large inductors pass DC
* only: one from the divider to VCM, one from OUT to SUM to set the operating point of the integrator.
LDC vcm_div vcm 1e9
CAC vcm_ac vcm 1
VAC vcm_ac 0 dc 0 ac 1
LFB out sum 1e9

* summing node load: drains of the channel-select cascodes and wiring
CSUM sum 0 0.15p

XINT vdda 0 ena ib_int vcm sum out int_rst armos_integ
* The comparator sits disabled: its inputs then load OUT and VCM exactly as during the precharge half
* cycle, and its latch has a defined DC state.
VENA_COMP ena_comp 0 0
XCMP vdda 0 ena_comp clk out vcm_comp q qb armos_comp
CQ q 0 20f
CQB qb 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sum) v(vcm) v(out) i(VDD)
op
print v(out) v(sum) v(vcm)
ac dec 40 10 1e9
let loop = v(sum)/(v(vcm)-v(sum))

* measure.py finds the crossover and the phase margin
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
.endc
.end
