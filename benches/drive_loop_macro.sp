ARMOS drive loop of the assembled macro, from its closed-loop response
.include channel_cells.sp

.param vdd=1.8 vddd=1.8
.param rsens=100000

* The sensor is selected and the integrator holds SUM in reset, as in the sensor's settling phase. The clock is
* held low, so the comparator keeps its reset state.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XBUF1 vddd 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 0 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 0 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 vddd 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 vddd 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
XBUF6 0 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
VVREF vref_src 0 dc 0.2 ac 1
RVREF vref_src vref 1k

* pads
RSNS sns 0 {rsens}
CSNS sns 0 10p
RREXT rext 0 49.9k
CREXT rext 0 10p

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel
CQ q 0 10f

* The loop cannot be opened inside the extracted macro. With VREF on the amplifier's positive input and SENSE
* on its negative one, the response H from VREF to SENSE is L/(1+L), so the loop gain is H/(1-H); the
* amplifier's common-mode gain is the approximation. The cell-level drive_loop bench breaks the loop itself.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref xch.sense sns
op
let pad_v = v(sns)
print pad_v
ac dec 50 1 100meg
let closed = v(xch.sense)/v(vref)
let loop = closed/(1 - closed)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
.endc
.end
