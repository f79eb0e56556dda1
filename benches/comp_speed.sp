ARMOS comparator offset, hysteresis, decision time and power-down current
.include ../cells/armos_comp.sp
.param vdd=1.8
.param tcycle=200n

VDD vdda 0 {vdd}

* clock through 1 kOhm with 1 ns edges, first rising edge at 200 ns
VCLK clk_source 0 pulse(0 {vdd} {tcycle} 1n 1n {tcycle/2-1n} {tcycle})
RCLK clk_source clk 1k

* INN on the comparator's VCM tap of armos_bias: 450 kOhm and 1.25 pF behind the divider (225 kOhm legs, 5 pF)
VDIV vdda_divider 0 {vdd}
RDIV1 vdda_divider vcm 225k
RDIV2 vcm 0 225k
CDEC vcm 0 5p
RTAP vcm inn 450k
CTAP inn 0 1.25p

* INP as the integrator output, changed on the falling clock edge at 300 ns
* Edge 1 (200 ns) sets Q from preset_level and edge 2 (400 ns) decides on test_level, so every test decision
* follows a known decision of the opposite sign and sees the same VCM history.
VWIN test_window 0 pwl(0 0 299n 0 301n 1)
VPRESET preset_level 0 dc -50m
VTEST test_level 0 dc 0
BINP inp_source 0 v = {vdd/2} + (1 - v(test_window))*v(preset_level) + v(test_window)*v(test_level)
RINP inp_source inp 1k
* integrator output capacitance, which takes the kickback of the input pair
CINP inp 0 0.5p

VENA ena_source 0 dc {vdd}
RENA ena_source ena 1k

XCMP vdda 0 ena clk inp inn q qb armos_comp

* gate driver inputs of the feedback switch
CQ q 0 20f
CQB qb 0 20f

.control
set num_threads=1
save v(clk) v(q) v(qb) v(vdda) i(VDD)

* Every decision run keeps the step at 20 ps or less. The StrongARM resolves in about 0.3 ns, and with
* 0.1 ns steps the solver lands on the latch's old state, which looked like 20 to 60 mV of hysteresis.

* trip points, bisection from a known previous decision
set up_low = -0.04
set up_high = 0.04
set down_low = -0.04
set down_high = 0.04
set wrong_count = 0
repeat 10
  let up_mid = ($up_low + $up_high)/2
  set up_mid_value = $&up_mid
  alter VPRESET dc = -0.05
  alter VTEST dc = $&up_mid
  destroy all
  tran 20p 0.5u 0 20p
  let half = v(vdda)[0]/2
  meas tran q_preset find v(q) at=0.29u
  meas tran q_test find v(q) at=0.49u
  let wrong = $wrong_count
  if q_preset gt half
    let wrong = wrong + 1
  end
  set wrong_count = $&wrong
  if q_test gt half
    set up_high = $up_mid_value
  else
    set up_low = $up_mid_value
  end

  let down_mid = ($down_low + $down_high)/2
  set down_mid_value = $&down_mid
  alter VPRESET dc = 0.05
  alter VTEST dc = $&down_mid
  destroy all
  tran 20p 0.5u 0 20p
  let half = v(vdda)[0]/2
  meas tran q_preset find v(q) at=0.29u
  meas tran q_test find v(q) at=0.49u
  let wrong = $wrong_count
  if q_preset lt half
    let wrong = wrong + 1
  end
  set wrong_count = $&wrong
  if q_test gt half
    set down_high = $down_mid_value
  else
    set down_low = $down_mid_value
  end
end

* A trip point that stays at a search bound is a wrong decision at 40 mV.
let trip_up = ($up_low + $up_high)/2
let trip_down = ($down_low + $down_high)/2
let wrong = $wrong_count
if trip_up gt 0.0395
  let wrong = wrong + 1
end
if trip_down lt -0.0395
  let wrong = wrong + 1
end
let vos = (trip_up + trip_down)/2
let vos_found = 1000*vos
let hysteresis_found = 1000*(trip_up - trip_down)
set vos_value = $&vos_found
set hysteresis_value = $&hysteresis_found
set wrong_count = $&wrong
let test_up_value = vos + 1m
let test_down_value = vos - 1m
set test_down_setting = $&test_down_value

* Q rising at 1 mV above the offset, after Q low
* A missing output edge in the evaluation phase leaves 1 us, which fails the row.
alter VPRESET dc = -0.05
alter VTEST dc = $&test_up_value
destroy all
tran 20p 0.5u 0 20p
let half = v(vdda)[0]/2
meas tran q_preset find v(q) at=0.29u
meas tran q_test find v(q) at=0.49u
let wrong = $wrong_count
if q_preset gt half
  let wrong = wrong + 1
end
if q_test lt half
  let wrong = wrong + 1
end
set wrong_count = $&wrong
meas tran t_edge when v(clk)=$&half rise=2
let end_edge = t_edge + 100n
let delay = 1u
let rises = vecmax((time gt t_edge) * (time lt end_edge) * (v(q) gt half))
if rises gt 0
  meas tran t_output when v(q)=$&half rise=1 td=$&t_edge
  let delay = t_output - t_edge
end
set delay_up = $&delay

* QB rising at 1 mV below the offset, after Q high
alter VPRESET dc = 0.05
alter VTEST dc = $test_down_setting
destroy all
tran 20p 0.5u 0 20p
let half = v(vdda)[0]/2
meas tran q_preset find v(q) at=0.29u
meas tran q_test find v(q) at=0.49u
let wrong = $wrong_count
if q_preset lt half
  let wrong = wrong + 1
end
if q_test gt half
  let wrong = wrong + 1
end
set wrong_count = $&wrong
meas tran t_edge when v(clk)=$&half rise=2
let end_edge = t_edge + 100n
let delay = 1u
let rises = vecmax((time gt t_edge) * (time lt end_edge) * (v(qb) gt half))
if rises gt 0
  meas tran t_output when v(qb)=$&half rise=1 td=$&t_edge
  let delay = t_output - t_edge
end
let t_decide = 1e9*max($delay_up, delay)
set decide_value = $&t_decide

* power-down with the clock still running
alter VENA dc = 0
destroy all
tran 0.1n 1.5u
meas tran ioff_avg avg i(VDD) from=0.5u to=1.5u
let ioff_na = -ioff_avg*1e9
meas tran q_off_v find v(q) at=1.5u

let t_decide_ns = $decide_value
let wrong_decisions = $wrong_count
let vos_mv = $vos_value
let hysteresis_mv = $hysteresis_value
print t_decide_ns wrong_decisions vos_mv hysteresis_mv ioff_na q_off_v
.endc
.end
