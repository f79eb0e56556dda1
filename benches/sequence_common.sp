* Whole channel with its wake-up logic: shared body of the sequence benches, which include the cells first

.param vdd=1.8 vddd=1.8
.param rsens=20000 rext=49.9k
.param tclk=200n tstart=1u
.param tstop={tstart + (3*(cycles + 64) + 12)*tclk}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench clock, enable and reference
VCLK clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VEN en_src 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vddd})
REN en_src en 50
VVREF vref_src 0 0.2
RVREF vref_src vref 1k

* sensor and external resistor with their pads
RSENS sns 0 {rsens}
CSNS sns 0 10p
RREXT rext 0 {rext}
CREXT rext 0 10p
VPROBE_RSENS rsens_value 0 {rsens}
VPROBE_REXT rext_value 0 {rext}
VPROBE_CYCLES cycles_value 0 {cycles}

* analog channel
XCH vdda 0 ena clk vref sns rext sel_open sel_ext sel_sns int_rst q armos_channel

* wake-up logic in Icarus
* The clock has one threshold. A band would pass each edge through the unknown state, and Icarus takes
* 0 to X and X to 1 as two rising edges, so the logic would step twice a period.
ABRIDGE_CLK [clk] [clk_d] bridge_clock
.model bridge_clock adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p
ABRIDGE_IN [en q] [en_d q_d] bridge_in
.model bridge_in adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=50p fall_delay=50p
ASEQ [clk_d en_d q_d] [ena_d sel_open_d sel_ext_d sel_sns_d int_rst_d n0_11 n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 next_11 next_10 next_9 next_8 next_7 next_6 next_5 next_4 next_3 next_2 next_1 next_0 nsns_11 nsns_10 nsns_9 nsns_8 nsns_7 nsns_6 nsns_5 nsns_4 nsns_3 nsns_2 nsns_1 nsns_0 ready_d ovr0_d ovrext_d ovrsns_d] sequencer
ABRIDGE_OUT [ena_d sel_open_d sel_ext_d sel_sns_d int_rst_d] [ena_l sel_open_l sel_ext_l sel_sns_l int_rst_l] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* The logic's own output cells drive the analog inputs.
XBUF1 ena_l 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2
XBUF2 sel_open_l 0 0 vddd vddd sel_open sky130_fd_sc_hd__buf_2
XBUF3 sel_ext_l 0 0 vddd vddd sel_ext sky130_fd_sc_hd__buf_2
XBUF4 sel_sns_l 0 0 vddd vddd sel_sns sky130_fd_sc_hd__buf_2
XBUF5 int_rst_l 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* wire load estimate
CWENA ena 0 30f
CWSEL1 sel_open 0 20f
CWSEL2 sel_ext 0 20f
CWSEL3 sel_sns 0 20f
CWRST int_rst 0 20f

* counts and flags, observed as 0 or 1 V for the measures
ABRIDGE_COUNT [n0_11 n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 next_11 next_10 next_9 next_8 next_7 next_6 next_5 next_4 next_3 next_2 next_1 next_0 nsns_11 nsns_10 nsns_9 nsns_8 nsns_7 nsns_6 nsns_5 nsns_4 nsns_3 nsns_2 nsns_1 nsns_0 ready_d ovr0_d ovrext_d ovrsns_d] [n0_v11 n0_v10 n0_v9 n0_v8 n0_v7 n0_v6 n0_v5 n0_v4 n0_v3 n0_v2 n0_v1 n0_v0 next_v11 next_v10 next_v9 next_v8 next_v7 next_v6 next_v5 next_v4 next_v3 next_v2 next_v1 next_v0 nsns_v11 nsns_v10 nsns_v9 nsns_v8 nsns_v7 nsns_v6 nsns_v5 nsns_v4 nsns_v3 nsns_v2 nsns_v1 nsns_v0 ready ovr0 ovrext ovrsns] bridge_count
.model bridge_count dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* ngspice cuts trtol from 7 to 1 when it meets XSPICE devices, which nearly doubles the time points at each clock
* edge. The analog cells keep the default of 7 here, as in every other bench.
.options xtrtol=7 klu
.tran 10n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk en ena q int_rst sel_open sel_ext sel_sns ready ovr0 ovrext ovrsns cycles_value rsens_value rext_value n0_v11 n0_v10 n0_v9 n0_v8 n0_v7 n0_v6 n0_v5 n0_v4 n0_v3 n0_v2 n0_v1 n0_v0 next_v11 next_v10 next_v9 next_v8 next_v7 next_v6 next_v5 next_v4 next_v3 next_v2 next_v1 next_v0 nsns_v11 nsns_v10 nsns_v9 nsns_v8 nsns_v7 nsns_v6 nsns_v5 nsns_v4 nsns_v3 nsns_v2 nsns_v1 nsns_v0
run
rusage all
let last = length(time) - 1
let n0_counts = floor(2048*v(n0_v11)[last] + 1024*v(n0_v10)[last] + 512*v(n0_v9)[last] + 256*v(n0_v8)[last] + 128*v(n0_v7)[last] + 64*v(n0_v6)[last] + 32*v(n0_v5)[last] + 16*v(n0_v4)[last] + 8*v(n0_v3)[last] + 4*v(n0_v2)[last] + 2*v(n0_v1)[last] + 1*v(n0_v0)[last] + 0.5)
let next_counts = floor(2048*v(next_v11)[last] + 1024*v(next_v10)[last] + 512*v(next_v9)[last] + 256*v(next_v8)[last] + 128*v(next_v7)[last] + 64*v(next_v6)[last] + 32*v(next_v5)[last] + 16*v(next_v4)[last] + 8*v(next_v3)[last] + 4*v(next_v2)[last] + 2*v(next_v1)[last] + 1*v(next_v0)[last] + 0.5)
let nsns_counts = floor(2048*v(nsns_v11)[last] + 1024*v(nsns_v10)[last] + 512*v(nsns_v9)[last] + 256*v(nsns_v8)[last] + 128*v(nsns_v7)[last] + 64*v(nsns_v6)[last] + 32*v(nsns_v5)[last] + 16*v(nsns_v4)[last] + 8*v(nsns_v3)[last] + 4*v(nsns_v2)[last] + 2*v(nsns_v1)[last] + 1*v(nsns_v0)[last] + 0.5)
let ready_level = v(ready)[last]
let ovr0_level = v(ovr0)[last]
let ovrext_level = v(ovrext)[last]
let ovrsns_level = v(ovrsns)[last]
let rext_ohm = v(rext_value)[last]
let rsens_ohm = v(rsens_value)[last]
print n0_counts next_counts nsns_counts ready_level ovr0_level ovrext_level ovrsns_level

* R, the host's verdict and the check of the counts against the waveforms are computed by measure.py
let cycles = v(cycles_value)[last]
echo "cycles $&cycles" > sequence.txt
echo "ready $&ready_level" >> sequence.txt
echo "n0 $&n0_counts" >> sequence.txt
echo "next $&next_counts" >> sequence.txt
echo "nsns $&nsns_counts" >> sequence.txt
echo "ovr0 $&ovr0_level" >> sequence.txt
echo "ovrext $&ovrext_level" >> sequence.txt
echo "ovrsns $&ovrsns_level" >> sequence.txt
echo "rsens_value $&rsens_ohm" >> sequence.txt
echo "rext_value $&rext_ohm" >> sequence.txt
let clk_level = v(clk)
let q_level = v(q)
let int_rst_level = v(int_rst)
let sel_open_level = v(sel_open)
let sel_ext_level = v(sel_ext)
let sel_sns_level = v(sel_sns)
let en_level = v(en)
let ena_level = v(ena)
let ready_flag = v(ready)
wrdata sequence_waves.txt clk_level q_level int_rst_level sel_open_level sel_ext_level sel_sns_level en_level ena_level ready_flag
.endc
