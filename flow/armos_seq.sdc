# armos_seq constraints

current_design armos_seq

set period 200.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# 5 % derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports EN]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports Q]

# Q leaves the comparator's latch within 10 ns of the rising edge and is counted on the falling edge.
set_input_delay -clock CLK -max 10.0 [get_ports Q]
set_input_delay -clock CLK -min 1.0 [get_ports Q]

# EN is asynchronous and only clears the registers, whose reset state is also their next state in idle,
# so its release needs no hold or removal check. The path is still bounded to a tenth of a period so that a
# slow reset tree shows in the slack. The zero input delay only gives the bound a start point.
set_input_delay -clock CLK 0.0 [get_ports EN]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# analog controls, loaded by the channel's switch gates and wiring
set analog_controls [get_ports {ENA SEL_OPEN SEL_EXT SEL_SNS INT_RST}]
set_load 0.100 [get_ports ENA]
set_load 0.060 [get_ports INT_RST]
set_load 0.035 [get_ports {SEL_OPEN SEL_EXT SEL_SNS}]
set_output_delay -clock CLK -max 20.0 $analog_controls
set_output_delay -clock CLK -min 0.0 $analog_controls

# counts, flags and READY to the host
set host_outputs [get_ports {N0[*] NEXT[*] NSNS[*] READY OVR0 OVREXT OVRSNS}]
set_load 0.030 $host_outputs
set_output_delay -clock CLK -max 40.0 $host_outputs
set_output_delay -clock CLK -min 0.0 $host_outputs

set_max_transition 1.5 [current_design]
