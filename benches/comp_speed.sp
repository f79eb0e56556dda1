ARMOS comparator decision time, polarity, offset and power-down current
.include ../cells/armos_comp.sp
.param vdd=1.8
.param tcycle=200n

VDD vdda 0 {vdd}

* clock through 1 kOhm with 1 ns edges, first rising edge at 200 ns
VCLK clk_source 0 pulse(0 {vdd} {tcycle} 1n 1n {tcycle/2-1n} {tcycle})
RCLK clk_source clk 1k

* INN from the VCM divider, 1 uA and about 450 kOhm
VDIV vdda_divider 0 {vdd}
RDIV1 vdda_divider inn 900k
RDIV2 inn 0 900k
CDEC inn 0 5p

* INP as the integrator output, changed on falling clock edges
* First run: a ramp up and back down over +-40 mV, 0.5 mV a cycle, finds both trip points.
* Second run: Q is set by -10 mV about the middle of the trip points, then the edge at 0.6 us sees the upper trip point plus 1 mV; Q is set by
* +10 mV, then the edge at 1.2 us sees the lower trip point less 1 mV.
* Third run: ENA low with the clock running.
VRAMP ramp 0 pwl(0 -40m 0.3u -40m 32.3u 40m 64.3u -40m)
VPRESET preset 0 pwl(0 -10m 0.501u -10m 0.502u 0 0.701u 0 0.702u 10m 1.101u 10m 1.102u 0)
VUPWIN up_window 0 pwl(0 0 0.501u 0 0.502u 1 0.701u 1 0.702u 0)
VDNWIN down_window 0 pwl(0 0 1.101u 0 1.102u 1 1.301u 1 1.302u 0)
VMIDWIN middle_window 0 pwl(0 1 0.501u 1 0.502u 0 0.701u 0 0.702u 1 1.101u 1 1.102u 0 1.301u 0 1.302u 1)
VMIDDLE middle 0 dc 0
VUSE use_ramp 0 dc 1
VTRIMUP trim_up 0 dc 0
VTRIMDN trim_down 0 dc 0
BINP inp_source 0 v = {vdd/2} + v(ramp)*v(use_ramp)
+ + (1 - v(use_ramp))*(v(preset) + v(middle_window)*v(middle) + v(up_window)*v(trim_up)
+ + v(down_window)*v(trim_down))
RINP inp_source inp 1k
* integrator output capacitance, which takes the kickback of the input pair
CINP inp 0 0.5p

* enable, low in the third run only
VENA ena_source 0 dc {vdd}
RENA ena_source ena 1k

XCMP vdda 0 ena clk inp inn q qb armos_comp

* gate driver inputs of the feedback switch
CQ q 0 20f
CQB qb 0 20f

.control
set num_threads=1
save v(clk) v(q) v(qb) v(ramp) v(vdda) i(VDD)

* trip points
tran 0.1n 64.5u
let half = v(vdda)[0]/2
let t_up = 0
let t_down = 0
meas tran t_up when v(q)=$&half rise=1 td=0.3u
meas tran t_down when v(q)=$&half fall=1 td=32.3u
let edge_up = floor(t_up/200n)*200n
let edge_down = floor(t_down/200n)*200n
let trip_up = 1
let trip_down = -1
meas tran trip_up find v(ramp) at=$&edge_up
meas tran trip_down find v(ramp) at=$&edge_down
let vos_mv = 500*(trip_up + trip_down)
let hysteresis_mv = 1000*(trip_up - trip_down)
set vos_value = $&vos_mv
set hysteresis_value = $&hysteresis_mv
let test_up = trip_up + 1m
let test_down = trip_down - 1m

* decisions at 1 mV past each trip point
alter VUSE dc = 0
alter VTRIMUP dc = $&test_up
alter VTRIMDN dc = $&test_down
let middle_value = (trip_up + trip_down)/2
alter VMIDDLE dc = $&middle_value
tran 0.1n 4u
let half = v(vdda)[0]/2
let q_up = 0
let q_down = 2
meas tran q_up find v(q) at=0.65u
meas tran q_down find v(q) at=1.25u
let wrong_decisions = 0
if q_up < half
  let wrong_decisions = wrong_decisions + 1
end
if q_down > half
  let wrong_decisions = wrong_decisions + 1
end

* decision time, clock edge to the rising output
let delay_q = 1
let delay_qb = 1
meas tran delay_q trig v(clk) val=$&half rise=1 td=0.55u targ v(q) val=$&half rise=1 td=0.55u
meas tran delay_qb trig v(clk) val=$&half rise=1 td=1.15u targ v(qb) val=$&half rise=1 td=1.15u
let t_decide_ns = max(delay_q, delay_qb)*1e9

* power-down with the clock still running
set decide_value = $&t_decide_ns
set wrong_value = $&wrong_decisions
alter VENA dc = 0
tran 0.1n 1.5u
meas tran ioff_avg avg i(VDD) from=0.5u to=1.5u
let ioff_na = -ioff_avg*1e9
meas tran q_off_v find v(q) at=1.5u
let t_decide_ns = $decide_value
let wrong_decisions = $wrong_value

let vos_mv = $vos_value
let hysteresis_mv = $hysteresis_value
print t_decide_ns wrong_decisions vos_mv hysteresis_mv ioff_na q_off_v
.endc
.end
