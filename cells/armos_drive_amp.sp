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
XM1 stage1 INP source_p source_p sky130_fd_pr__pfet_01v8 L=6 W=60 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 360 um2 for offset; W/L = 10 keeps Vsg low at 0.2 V common mode
XM2 diode INN source_n source_n sky130_fd_pr__pfet_01v8 L=6 W=60 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ matched to XM1; own well tied to its source
XRS1 source_p tail VSSA sky130_fd_pr__res_high_po W=1.41 L=345 $ 80 kOhm, cuts gm/Id to about 6 for slew; wide for matching
XRS2 source_n tail VSSA sky130_fd_pr__res_high_po W=1.41 L=345 $ matched to XRS1

* load mirror
XM3A diode diode diode_low VSSA sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper half of an L = 40 device: low gm/Id and 160 um2 for offset
XM3B diode_low diode VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower half, L = 20 is the longest binned
XM4A stage1 diode stage1_low VSSA sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM3A
XM4B stage1_low diode VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM3B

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

* wire load estimate
CW1 IB_DRV VSSA 20f
CW2 tail VSSA 5f
CW3 stage1 VSSA 5f
CW4 diode VSSA 5f
CW5 OUT VSSA 10f
CW6 enable_b VSSA 2f
CW7 null_node VSSA 3f
CW8 source_p VSSA 3f
CW9 source_n VSSA 3f
CW10 diode_low VSSA 2f
CW11 stage1_low VSSA 2f
.ends armos_drive_amp
