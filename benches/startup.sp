ARMOS channel start-up on a slow supply ramp with the analog enabled
.include channel_cells.sp

.param vdd=1.8 vddd=1.8
.param tramp=20u tend=60u

* supplies ramp together
VDDA vdda 0 pwl(0 0 {tramp} {vdd})
VDDD vddd 0 pwl(0 0 {tramp} {vddd})
VPROBE_TRAMP tramp_value 0 {tramp}
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* sensor and external resistor with their pads
RSENS sns 0 100k
CSNS sns 0 10p
RREXT rext 0 49.9k
CREXT rext 0 10p

* Enable, sensor select and integrator reset are held high by the logic's cells; the clock rests low.
XBUF1 vddd 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 0 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 0 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 vddd 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 vddd 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
XBUF6 0 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel
CQ q 0 10f

* Rs of this corner, from a string of four segments like the bias core's at the 94 mV that Rs carries. The core
* current is then v(xch.xbias.src) over Rs, because a device inside the drawn bias cell has no name in its
* extraction.
XRB1 rs_bank rb1 0 sky130_fd_pr__res_high_po w=0.69 l=47
XRB2 rb1 rb2 0 sky130_fd_pr__res_high_po w=0.69 l=47
XRB3 rb2 rb3 0 sky130_fd_pr__res_high_po w=0.69 l=47
XRB4 rb3 0 0 sky130_fd_pr__res_high_po w=0.69 l=47
VRS_BANK rs_bank 0 0.094

.tran 5n {tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdda) v(xch.vcm) v(sns) v(tramp_value) v(xch.xbias.src) i(VRS_BANK) v(xch.xvtoi.vfb)
run

* measure.py takes the last time that the bias core current, the Rref voltage (Iref times Rref), VCM or the
* sensor current is outside 1% of its final value. The supply current is only reported: it also holds the dump
* regulator's slow hold node, which has nothing to start while the clock rests.
let idd = -i(vdda)
let rs = 0.094/abs(mean(i(VRS_BANK)))
let ibias = v(xch.xbias.src)/rs
let vrref = v(xch.xvtoi.vfb)
let vcm = v(xch.vcm)
let sns = v(sns)
let t_ramp = v(tramp_value)
wrdata startup.txt idd ibias vrref vcm sns t_ramp
.endc
.end
