* armos_drive_amp: two-stage Miller amplifier for the sensor drive loop
.subckt armos_drive_amp VDDA VSSA ENA IB_DRV INP INN OUT

* enable inverter
XMENP enable_b ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only; L = 0.5 keeps ff 85 C leakage low
XMENN enable_b ENA VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only; L = 0.5 keeps ff 85 C leakage low

* bias mirror from IB_DRV
XMBD IB_DRV IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA unit; W/L = 4 in weak inversion leaves the tail 0.18 V at ss; standard Vt for power-down leakage
XMBOFF IB_DRV ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch only, pulls the mirror gates off

* tail, three units
XMT1 tail IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD
XMT2 tail IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD
XMT3 tail IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD

* input pair and degeneration
* Each side is four W = 15 units in an ABBABAAB row between dummies, each unit in its own n-well tied to
* its source. Each Rs is eight series segments interleaved ABBA with the other's, and the seven extra
* contact heads raise it from 80 to about 82 kOhm.
XM1_1 stage1 INP source_p source_p sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 360 um2 a side for offset; W/L = 10 keeps Vsg low at 0.2 V common mode
XM1_2 stage1 INP source_p source_p sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ unit
XM1_3 stage1 INP source_p source_p sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ unit
XM1_4 stage1 INP source_p source_p sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ unit
XM2_1 diode INN source_n source_n sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matched to XM1; own well tied to its source
XM2_2 diode INN source_n source_n sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ unit
XM2_3 diode INN source_n source_n sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ unit
XM2_4 diode INN source_n source_n sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ unit
XM_DUM1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dummy, pair row end
XM_DUM2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dummy, pair row end
XRS1_1 source_p rs_p1 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ cuts gm/Id to about 6 for slew; wide for matching
XRS1_2 rs_p1 rs_p2 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS1_3 rs_p2 rs_p3 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS1_4 rs_p3 rs_p4 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS1_5 rs_p4 rs_p5 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS1_6 rs_p5 rs_p6 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS1_7 rs_p6 rs_p7 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS1_8 rs_p7 tail VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS2_1 source_n rs_n1 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ matched to XRS1
XRS2_2 rs_n1 rs_n2 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS2_3 rs_n2 rs_n3 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS2_4 rs_n3 rs_n4 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS2_5 rs_n4 rs_n5 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS2_6 rs_n5 rs_n6 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS2_7 rs_n6 rs_n7 VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS2_8 rs_n7 tail VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ segment
XRS_DUM1 VSSA VSSA VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ dummy, resistor row end
XRS_DUM2 VSSA VSSA VSSA sky130_fd_pr__res_high_po W=1.41 L=43.125 $ dummy, resistor row end

* load mirror, in two rows of 4A 3A 3A 4A over 4B 3B 3B 4B
XM3A_1 diode diode diode_low VSSA sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper half of an L = 40 device: low gm/Id and 160 um2 for offset
XM3A_2 diode diode diode_low VSSA sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM3B_1 diode_low diode VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower half, L = 20 is the longest binned
XM3B_2 diode_low diode VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM4A_1 stage1 diode stage1_low VSSA sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM3A
XM4A_2 stage1 diode stage1_low VSSA sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM4B_1 stage1_low diode VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM3B
XM4B_2 stage1_low diode VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* second stage
XM5 OUT stage1 VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x the W/L of the stacked load, so no systematic offset
XMS1 OUT IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD, 6 uA in all
XMS2 OUT IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD, 6 uA in all
XMS3 OUT IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD, 6 uA in all
XMS4 OUT IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD, 6 uA in all
XMS5 OUT IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD, 6 uA in all
XMS6 OUT IB_DRV VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMBD, 6 uA in all

* compensation
XRZ stage1 null_node VSSA sky130_fd_pr__res_high_po W=0.35 L=50 $ about 46 kOhm, twice 1/gm of XM5, so the zero sits in the left half plane near 2 MHz
XCC1 null_node OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ Cc unit, 1.27 pF
XCC2 null_node OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ Cc unit, 1.27 pF
XCC3 null_node OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ Cc unit, 1.27 pF

* power-down clamps
* Both stage1 and OUT are held at VSSA, so Cc starts near its settled voltage and at enable the
* gate rises on the second-stage current instead of slewing on Cc.
XMOFFX stage1 enable_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, holds XM5 off
XMOFFO OUT enable_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls OUT and the cascode gate low

.ends armos_drive_amp
