* Channel with one input selected and the bench in place of the logic: shared body of the channel benches, which
* include the cells first

.param vdd=1.8 vddd=1.8
.param rsens=20000 rext=49.9k
* A deck selects the sensor with select_sensor and may select Rext with select_ext; the open input otherwise.
* rbridge joins the two pads, as a solder bridge does; its default leaves them apart.
.param select_ext=0 rbridge=1e15
.param tclk=200n tena=0.2u
* Reset is released just after the rising edge that starts the first counted cycle, as the logic does. The
* 45 cycles before it leave 8.9 us after ENA, where the wake-up and a channel change settle within 5.5 us at
* every corner.
.param settle=45 cycles=256
.param tcount={tclk/2 + settle*tclk}
.param trelease={tcount + 1n}
.param tstop={tcount + cycles*tclk + tclk}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench clock, controls and reference
VCLK clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VENA ena_src 0 pwl(0 0 {tena} 0 {tena + 1n} {vddd})
VRST rst_src 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 1n} 0)
VSELS sel_sns_src 0 {vddd*select_sensor}
VSELE sel_ext_src 0 {vddd*select_ext}
VSELO sel_open_src 0 {vddd*(1 - select_sensor - select_ext)}
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* the logic's output cells
XBUF1 ena_src 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 sel_open_src 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 sel_ext_src 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 sel_sns_src 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* sensor and external resistor with their pads
RSENS sns 0 {rsens}
CSNS sns 0 10p
RREXT rext 0 {rext}
CREXT rext 0 10p
RBRIDGE sns rext {rbridge}
VPROBE_RSENS rsens_value 0 {rsens}
VPROBE_SELECT select_value 0 {select_sensor}
VPROBE_COUNT count_start 0 {tcount}
VPROBE_CYCLES cycles_value 0 {cycles}

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel

* Rref of this corner, from a bank of sixteen strings of the four Rref units at the 0.2 V that Rref sees. A
* device inside the drawn armos_vtoi has no name in its extraction, and the bank's 64 units carry a quarter of
* the mismatch of Rref's own four.
.subckt rref_string top
XU1 top n1 0 sky130_fd_pr__res_high_po w=1.41 l=14.3
XU2 n1 n2 0 sky130_fd_pr__res_high_po w=1.41 l=14.3
XU3 n2 n3 0 sky130_fd_pr__res_high_po w=1.41 l=14.3
XU4 n3 0 0 sky130_fd_pr__res_high_po w=1.41 l=14.3
.ends rref_string
VRREF_BANK rref_bank 0 0.2
XRB1 rref_bank rref_string
XRB2 rref_bank rref_string
XRB3 rref_bank rref_string
XRB4 rref_bank rref_string
XRB5 rref_bank rref_string
XRB6 rref_bank rref_string
XRB7 rref_bank rref_string
XRB8 rref_bank rref_string
XRB9 rref_bank rref_string
XRB10 rref_bank rref_string
XRB11 rref_bank rref_string
XRB12 rref_bank rref_string
XRB13 rref_bank rref_string
XRB14 rref_bank rref_string
XRB15 rref_bank rref_string
XRB16 rref_bank rref_string
* logic input and wire load estimate
CQ q 0 10f

* KLU factors this matrix about a sixth faster than the default solver, with the same counts.
.options klu
.tran 10n {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdda) v(q) v(xch.sum) v(xch.vcm) v(xch.xfbsw.dump) v(rext) v(vdda) v(rsens_value) v(select_value) v(count_start) v(cycles_value) i(VRREF_BANK)
run

* averages over the counted cycles
let t0 = v(count_start)[0]
let t1 = t0 + v(cycles_value)[0]*200e-9
meas tran idd_avg avg i(vdda) from=$&t0 to=$&t1
meas tran ibank_avg avg i(VRREF_BANK) from=$&t0 to=$&t1
meas tran rext_avg avg v(rext) from=$&t0 to=$&t1
let rref = 16*0.2/abs(ibank_avg)
let idd_ua = -idd_avg*1e6
let rext_leak_na = rext_avg/49.9e3*1e9
print idd_ua rext_leak_na

* waveforms for the count and the deviations, computed by measure.py
let zero = 0*time
let q = v(q)
let sum_node = v(xch.sum)
let vcm = v(xch.vcm)
let dump = v(xch.xfbsw.dump)
let vdda_level = v(vdda)
let t_count = zero + t0
let cycles = zero + v(cycles_value)[0]
let rref_ohm = zero + rref
let rsens_ohm = v(rsens_value)
let select_sensor = v(select_value)
wrdata channel.txt q sum_node vcm dump vdda_level t_count cycles rref_ohm rsens_ohm select_sensor
.endc
