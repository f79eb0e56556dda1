ARMOS analog wake-up: enable edge with the sensor selected, 100 kOhm sensor on a 10 pF pad
.include channel_cells.sp

.param vdd=1.8 vddd=1.8
.param rsens=100k
.param tclk=200n tena=2u tend=24u

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench clock, enable and reference
VCLK clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VENA ena_src 0 pwl(0 0 {tena} 0 {tena + 1n} {vddd})
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* The sensor stays selected and the integrator in reset, as in the first settling phase of a sequence.
XBUF1 ena_src 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 0 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 0 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 vddd 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 vddd 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* sensor and external resistor with their pads
RSENS sns 0 {rsens}
VPROBE_RSENS rsens_value 0 {rsens}
VPROBE_TENA tena_value 0 {tena}
CSNS sns 0 10p
RREXT rext 0 49.9k
CREXT rext 0 10p

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel
CQ q 0 10f

.tran 10n {tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sns) v(xch.gate) v(rsens_value) v(tena_value)
run

* The pad voltage over the fixed sensor is the sensor current; measure.py finds the settling and slewing times.
let sns = v(sns)
let gate = v(xch.gate)
let t_enable = v(tena_value)
let rsens_value = v(rsens_value)
wrdata wakeup.txt sns gate t_enable rsens_value
.endc
.end
