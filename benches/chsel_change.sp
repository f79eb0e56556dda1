ARMOS channel change with the drive loop running, open to Rext to a 100 kOhm sensor
.include channel_cells.sp

.param vdd=1.8 vddd=1.8
.param rsens=100k rext=49.9k
.param tclk=200n t_ext=10u t_sns=30u tend=50u

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench clock and reference
VCLK clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* The logic's cells select the open input, then Rext at t_ext, then the sensor at t_sns, with the integrator in reset.
VSELO sel_open_src 0 pwl(0 {vddd} {t_ext} {vddd} {t_ext + 1n} 0)
VSELE sel_ext_src 0 pwl(0 0 {t_ext} 0 {t_ext + 1n} {vddd} {t_sns} {vddd} {t_sns + 1n} 0)
VSELS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns + 1n} {vddd})
XBUF1 vddd 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 sel_open_src 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 sel_ext_src 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 sel_sns_src 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 vddd 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* sensor and external resistor with their pads
RSENS sns 0 {rsens}
CSNS sns 0 10p
RREXT rext 0 {rext}
CREXT rext 0 10p
VPROBE_EXT t_ext_value 0 {t_ext}
VPROBE_SNS t_sns_value 0 {t_sns}

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel
CQ q 0 10f

.tran 10n {tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rext) v(sns) v(t_ext_value) v(t_sns_value)
run

* measure.py finds when each newly selected pad settles to 0.05%
let rext_pad = v(rext)
let sns_pad = v(sns)
let t_ext = v(t_ext_value)
let t_sns = v(t_sns_value)
wrdata change.txt rext_pad sns_pad t_ext t_sns
.endc
.end
