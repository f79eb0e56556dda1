ARMOS model: the transistors' count of a 20 kOhm sensor, as the channel bench runs it
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/armos_channel.sp

.param rsens=@SENSOR@ rext=49.9k
.param tclk=200n tena=0.2u
.param settle=45
.param tcount={tclk/2 + settle*tclk}
.param trelease={tcount + 1n}
.param tstop={tcount + @CYCLES@*tclk + tclk}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench clock, controls and reference
VCLK clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VENA ena_src 0 pwl(0 0 {tena} 0 {tena + 1n} {vddd})
VRST rst_src 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 1n} 0)
VSELS sel_sns_src 0 {vddd}
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* the logic's output cells
XBUF1 ena_src 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 0 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 0 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 sel_sns_src 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* sensor and external resistor with their pads
RSENS sns 0 {rsens}
CSNS sns 0 10p
RREXT rext 0 {rext}
CREXT rext 0 10p
VPROBE_COUNT count_start 0 {tcount}

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel
CQ q 0 10f

.options klu
.tran 10n {tstop} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(vdda) v(count_start)
run
let zero = 0*time
let q = v(q)
let vdda_level = v(vdda)
let t_count = zero + v(count_start)[0]
wrdata model_channel.txt q vdda_level t_count
.endc
.end
