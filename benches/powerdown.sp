ARMOS channel powered down: analog enable low with the clock running
.include channel_cells.sp

.param vdd=1.8 vddd=1.8
.param tclk=200n

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench clock and reference
VCLK clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* sensor and external resistor with their pads
RSENS sns 0 20k
CSNS sns 0 10p
RREXT rext 0 49.9k
CREXT rext 0 10p

* controls held low by the logic's output cells
XBUF1 0 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 0 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 0 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 0 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 0 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel
CQ q 0 10f

.tran 10n 6u

.control
set num_threads=1
save i(vdda)
run
* Leakage settles in the first microseconds, so the average starts at 2 us.
meas tran idd_avg avg i(vdda) from=2u to=6u
let idd_na = -idd_avg*1e9
print idd_na
.endc
.end
