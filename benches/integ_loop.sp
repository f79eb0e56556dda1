ARMOS integrator loop gain with Cint feedback and comparator load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/armos_integ.sp
.include ../cells/armos_comp.sp
.param vdd=1.8

* supplies and controls
VDD vdda 0 {vdd}
VENA ena 0 {vdd}
VRST int_rst 0 0
VCLK clk 0 0

* bias current, Iref/8 from a res_high_po copy of Rref
* A kit resistor sets the current, so it follows the resistor corner and temperature like the reference.
VREF ref_top 0 0.2
VSENSE ref_top ref_res 0
XRREF ref_res 0 0 sky130_fd_pr__res_high_po w=1.41 l=60.9
FIB 0 ib_int VSENSE 0.125

* VCM divider, 1 uA and about 450 kOhm
VDIV vdda_divider 0 {vdd}
RDIV1 vdda_divider vcm_div 900k
RDIV2 vcm_div 0 900k
CDEC vcm_div 0 5p

* loop-break fixture
* Cint closes the loop inside the cell, so the test signal goes into the non-inverting input. The amplifier sees
* only VCM - SUM, so SUM/(VCM - SUM) is the return ratio with every load in place. The large inductors pass DC
* only: one from the divider to VCM, one from OUT to SUM to set the operating point of the integrator.
LDC vcm_div vcm 1e9
CAC vcm_ac vcm 1
VAC vcm_ac 0 dc 0 ac 1
LFB out sum 1e9

* summing node load: sensor cascode drain, feedback switch drains and wiring
CSUM sum 0 0.2p

XINT vdda 0 ena ib_int vcm sum out int_rst armos_integ
* The comparator sits disabled: its inputs then load OUT and VCM exactly as during the precharge half
* cycle, and its latch has a defined DC state.
VENA_COMP ena_comp 0 0
XCMP vdda 0 ena_comp clk out vcm q qb armos_comp
CQ q 0 20f
CQB qb 0 20f

.control
set num_threads=1
save v(sum) v(vcm) v(out) i(VDD)
op
let iq_ua = -i(VDD)*1e6
print iq_ua v(out) v(sum) v(vcm)
ac dec 40 10 1e9
let loop = v(sum)/(v(vcm)-v(sum))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_ugf find loop_phase when loop_db=0 fall=last
meas ac gain_db find loop_db at=100
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz gain_db
.endc
.end
