* Channel with one input selected and the bench in place of the logic: shared body of the channel benches
.include ../cells/armos_channel.sp
.include ../cells/armos_bias.sp
.include ../cells/armos_vtoi.sp
.include ../cells/armos_drive_amp.sp
.include ../cells/armos_chsel.sp
.include ../cells/armos_integ.sp
.include ../cells/armos_comp.sp
.include ../cells/armos_fbsw.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vddd=1.8
.param rsens=20000 rext=49.9k
.param tclk=200n tena=1u
* Reset is released just after the rising edge that starts the first counted cycle, as the logic does.
.param trelease={tclk/2 + 70*tclk + 1n}
.param tstop={tclk/2 + 70*tclk + 256*tclk + tclk}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench clock, controls and reference
VCLK clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VENA ena_src 0 pwl(0 0 {tena} 0 {tena + 1n} {vddd})
VRST rst_src 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 1n} 0)
VSELS sel_sns_src 0 {vddd*select_sensor}
VSELO sel_open_src 0 {vddd*(1 - select_sensor)}
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* the logic's output cells
XBUF1 ena_src 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 sel_open_src 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 0 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 sel_sns_src 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* sensor and external resistor with their pads
RSENS sns 0 {rsens}
CSNS sns 0 10p
RREXT rext 0 {rext}
CREXT rext 0 10p
VPROBE_RSENS rsens_value 0 {rsens}

XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel
* logic input and wire load estimate
CQ q 0 10f

.tran 10n {tstop}

.control
set num_threads=1
save i(vdda) v(q) v(xch.sum) v(xch.vcm) v(xch.xfbsw.dump) v(rext) v(rsens_value) v(xch.xvtoi.vfb) @r.xch.xvtoi.xrref1.rbody[i]
run

* figures over the counted cycles
let t0 = 70*200e-9 + 100e-9
let t1 = t0 + 256*200e-9
meas tran idd_avg avg i(vdda) from=$&t0 to=$&t1
meas tran rtop_avg avg v(xch.xvtoi.vfb) from=$&t0 to=$&t1
meas tran irref_avg avg @r.xch.xvtoi.xrref1.rbody[i] from=$&t0 to=$&t1
meas tran vcm_pp pp v(xch.vcm) from=$&t0 to=$&t1
let dump_error = abs(v(xch.xfbsw.dump) - v(xch.vcm))
meas tran dump_max max dump_error from=$&t0 to=$&t1
meas tran rext_avg avg v(rext) from=$&t0 to=$&t1
let rsens_ohm = v(rsens_value)[length(time) - 1]

* Q at each falling edge, and SUM against VCM at the end of each cycle
linearize v(q) v(xch.sum) v(xch.vcm)
* linearize makes a new plot, so the figures above are read back as tran1.name
let t0 = 70*200e-9 + 100e-9
let n_counts = 0
let sum_dev = 0
let k = 0
while k < 256
  let edge = floor((t0 + 100e-9 + k*200e-9)/10e-9 + 0.5)
  if v(q)[edge] > 0.9
    let n_counts = n_counts + 1
  end
  let late = floor((t0 + 190e-9 + k*200e-9)/10e-9 + 0.5)
  let dev = abs(v(xch.sum)[late] - v(xch.vcm)[late])
  if dev > sum_dev
    let sum_dev = dev
  end
  let k = k + 1
end

let iref_ua = abs(tran1.irref_avg)*1e6
let rref_ohm = tran1.rtop_avg/abs(tran1.irref_avg)
let gain_error_pct = 100*(n_counts/(256*rref_ohm/tran1.rsens_ohm) - 1)
let idd_ua = -tran1.idd_avg*1e6
let sum_dev_mv = sum_dev*1e3
let vcm_dev_mv = tran1.vcm_pp*1e3
let dump_dev_mv = tran1.dump_max*1e3
let rext_leak_na = tran1.rext_avg/49.9e3*1e9
print n_counts gain_error_pct iref_ua rref_ohm idd_ua sum_dev_mv vcm_dev_mv dump_dev_mv rext_leak_na
.endc
