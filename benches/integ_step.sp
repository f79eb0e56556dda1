ARMOS integrator steps of the feedback current with comparator load
.include ../cells/armos_integ.sp
.include ../cells/armos_comp.sp
.param vdd=1.8
.param tcycle=200n

* supplies, the integrator on its own source for the quiescent current
VDD vdda 0 {vdd}
VDDI vdda_integ 0 {vdd}
VENA ena 0 {vdd}

* reference current from a res_high_po copy of Rref, bias at Iref/8
VREF ref_top 0 0.2
VSENSE ref_top ref_res 0
XRREF ref_res 0 0 sky130_fd_pr__res_high_po w=1.41 l=60.9
FIB 0 ib_int VSENSE 0.125

* VCM divider, 1 uA and about 450 kOhm
RDIV1 vdda vcm 900k
RDIV2 vcm 0 900k
CDEC vcm 0 5p

* clock and reset through 1 kOhm with 1 ns edges
* The clock stops for the drive test at the end, so comparator kickback does not trip its 10 mV threshold.
VCLK clk_free 0 pulse(0 {vdd} {tcycle} 1n 1n {tcycle/2-1n} {tcycle})
VRUN clk_run 0 pwl(0 1 11.2u 1 11.201u 0)
BCLK clk_source 0 v = v(clk_free)*v(clk_run)
RCLK clk_source clk 1k
VRST rst_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0
+ 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd}
+ 10u {vdd} 10.001u 0 11u 0 11.001u {vdd})
RRST rst_source int_rst 1k

* current patterns, edges 3 ns after the clock as in the loop
* 1 to 3 us: Is = Iref/2 pulled, Iref injected in alternate cycles
* 4 to 5 us: open input, Iref/256 pulled, Iref injected in one cycle
* 6 to 7 us: 10.2 uA pulled for one cycle
* 8 and 10 us: three cycles of Iref, then three of 10.2 uA, to drive OUT past its range
VINJ inject 0 pwl(0 0 1.003u 0 1.004u 1 1.203u 1 1.204u 0 1.403u 0 1.404u 1 1.603u 1 1.604u 0
+ 1.803u 0 1.804u 1 2.003u 1 2.004u 0 2.203u 0 2.204u 1 2.403u 1 2.404u 0 2.603u 0 2.604u 1 2.803u 1 2.804u 0
+ 4.003u 0 4.004u 1 4.203u 1 4.204u 0 8.003u 0 8.004u 1 8.603u 1 8.604u 0)
VHALF half 0 pwl(0 0 1.003u 0 1.004u 1 3.003u 1 3.004u 0)
VPED pedestal 0 pwl(0 0 4.003u 0 4.004u 1 5.003u 1 5.004u 0)
VSRC source_step 0 pwl(0 0 6.003u 0 6.004u 1 6.203u 1 6.204u 0 10.003u 0 10.004u 1 10.603u 1 10.604u 0)
BINJ 0 sum i = i(VSENSE)*v(inject)
BPULL sum 0 i = i(VSENSE)*(0.5*v(half) + v(pedestal)/256) + 10.2u*v(source_step)

* drive capability: OUT held by the reset loop, 0 to 100 uA into OUT, then out of it
VSINK sink_ramp 0 pwl(0 0 11.8u 0 12.8u 1 12.801u 0)
VSOURCE source_ramp 0 pwl(0 0 13u 0 14u 1 14.001u 0)
BDRIVE 0 out i = 100u*(v(sink_ramp) - v(source_ramp))

* summing node load: sensor cascode drain, feedback switch drains and wiring
CSUM sum 0 0.2p

XINT vdda_integ 0 ena ib_int vcm sum out int_rst armos_integ

* a second integrator, powered down as in the idle macro: VCM and ENA low, IB_INT unfed
VDDOFF vdda_off 0 {vdd}
VOFF off_low 0 0
RSUMOFF sum_off 0 1meg
XOFF vdda_off 0 off_low ib_off off_low sum_off out_off off_low armos_integ
XCMP vdda 0 ena clk out vcm q qb armos_comp
CQ q 0 20f
CQB qb 0 20f

.control
set num_threads=1
save v(sum) v(vcm) v(out) i(VDDI) i(VDDOFF)
tran 0.5n 14.1u

* quiescent current during the first reset
meas tran iq_avg avg i(VDDI) from=0.5u to=1u
let iq_ua = -iq_avg*1e6
meas tran ioff_avg avg i(VDDOFF) from=1u to=14u
let ioff_na = -ioff_avg*1e9

* SUM at the end of every active cycle
let worst = 0
let k = 1
while k <= 20
  let t_end = 1u + k*200n - 1n
  if k > 10
    let t_end = 4u + (k-10)*200n - 1n
  end
  if k > 15
    let t_end = 6u + (k-15)*200n - 1n
  end
  let v_sum = 10
  let v_vcm = 0
  meas tran v_sum find v(sum) at=$&t_end
  meas tran v_vcm find v(vcm) at=$&t_end
  let deviation = abs(v_sum - v_vcm)
  if deviation > worst
    let worst = deviation
  end
  let k = k + 1
end
let sum_dev_mv = worst*1000

meas tran out_min_alternate min v(out) from=1.01u to=3u
meas tran out_min_open min v(out) from=4.01u to=5u
meas tran out_max_source max v(out) from=6.01u to=7u
meas tran vcm_v avg v(vcm) from=1u to=7u
let out_min_v = min(out_min_alternate, out_min_open)
let out_max_v = out_max_source

* SUM where OUT crosses VCM - 0.45 V and VCM + 0.3 V
let out_low = vcm_v - 0.45
let out_high = vcm_v + 0.3
let sum_low = 10
let sum_high = 10
meas tran sum_low find v(sum) when v(out)=$&out_low fall=1 from=8u to=9u
meas tran sum_high find v(sum) when v(out)=$&out_high rise=1 from=10u to=11u
let range_low_dev_mv = abs(sum_low - vcm_v)*1000
let range_high_dev_mv = abs(sum_high - vcm_v)*1000

* drive test: SUM error at the required 21 uA sink and 14 uA source, and the sink current at 10 mV
let sum_error = abs(v(sum) - v(vcm))
let sink_error = 1
let source_error = 1
meas tran sink_error find sum_error at=12.01u
meas tran source_error find sum_error at=13.14u
let sink_err_mv = sink_error*1000
let source_err_mv = source_error*1000
let t_sink = 11.8u
meas tran t_sink when sum_error=0.01 rise=1 from=11.8u to=12.8u
let sink_ua = (t_sink - 11.8u)*1e8

print sum_dev_mv out_min_v out_max_v vcm_v range_low_dev_mv range_high_dev_mv sink_err_mv source_err_mv sink_ua iq_ua ioff_na
.endc
.end
