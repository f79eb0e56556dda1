* armos_integ: folded-cascode integrator with class-AB output and 9 pF Cint
.subckt armos_integ VDDA VSSA ENA IB_INT VCM SUM OUT INT_RST

* enable and reset inverters
XMEN disable ENA VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter, minimum size
XMEP disable ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter, long L against leakage
XMRN reset_bar INT_RST VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter, minimum size
XMRP reset_bar INT_RST VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter, long L against leakage

* bias receiver and mirrors
XMB0 IB_INT IB_INT VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes IB_INT (Iref/8), long L for mirror matching
XMB1 bias_p IB_INT VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy feeding the PMOS source diode
XMB2 bias_p bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit diode, 1 IB
XMB3 casc_p IB_INT VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half IB for the PMOS cascode bias
XMB4 casc_p casc_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, sets about 0.15 V across XM3 and XM4
XMB5 casc_n bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half IB for the NMOS cascode bias
XMB6 casc_n casc_n VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=2 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, sits about 0.15 V above the cascode Vgs

* class-AB gate bias stacks
XMB7 class_p IB_INT VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half IB through the PMOS stack
XMS1 stack_p stack_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica of the output PMOS at 1/6 width, sets about 9 uA quiescent
XMS2 class_p class_p stack_p VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the control PMOS, closes the translinear loop
XMB8 class_n bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half IB through the NMOS stack
XMS3 class_n class_n stack_n VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the control NMOS, closes the translinear loop
XMS4 stack_n stack_n VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the output NMOS at 1/8 width, sets about 9 uA quiescent

* input pair and tail
XMT tail IB_INT VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ tail, 4 IB
* The pair is drawn as a common-centroid quad of four units a side (ABBA over BAAB).
XM1A fold_left SUM tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ inverting input, unit 1 of 4, weak inversion for gm/Id, lvt for tail headroom at 1.62 V
XM1B fold_left SUM tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ inverting input, unit 2 of 4
XM1C fold_left SUM tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ inverting input, unit 3 of 4
XM1D fold_left SUM tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ inverting input, unit 4 of 4
XM2A fold_right VCM tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ non-inverting input, unit 1 of 4, matches XM1
XM2B fold_right VCM tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ non-inverting input, unit 2 of 4
XM2C fold_right VCM tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ non-inverting input, unit 3 of 4
XM2D fold_right VCM tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ non-inverting input, unit 4 of 4

* folded cascode
* The fold sources, the mirror and its cascodes are split in two units a side and interdigitated (ABBA).
XM3A fold_left bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 IB: 2 IB for the input device, 2 IB down the fold, unit 1 of 2
XM3B fold_left bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 2 of 2
XM4A fold_right bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM3, unit 1 of 2
XM4B fold_right bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 2 of 2
XM5 branch_left casc_p fold_left VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS cascode, short L for a fast fold pole
XM6 gate_p casc_p fold_right VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM5
XM7A branch_left casc_n mirror_left VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS cascode of the mirror, unit 1 of 2
XM7B branch_left casc_n mirror_left VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of 2
XM8A gate_n casc_n mirror_right VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM7, unit 1 of 2
XM8B gate_n casc_n mirror_right VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of 2
XM9A mirror_left branch_left VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, 2 IB, short L keeps its pole well above the unity-gain frequency, unit 1 of 2
XM9B mirror_left branch_left VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 2
XM10A mirror_right branch_left VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM9, unit 1 of 2
XM10B mirror_right branch_left VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 2

* class-AB control
XMA1 gate_n class_p gate_p VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shares the 2 IB output branch with its partner
XMA2 gate_p class_n gate_n VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares the 2 IB output branch with its partner

* output stage
XMO1 OUT gate_p source_limit VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ moderate inversion keeps Vsg above 0.3 V at ff and 85 C for cascode headroom, sources 14 uA with margin

* output source limit during reset
* In reset the integrator is in unity gain through its reset switch and sources whatever the selected
* cascode pulls from SUM, which with a shorted pad is hundreds of uA. The bypass opens while INT_RST is high,
* so the output PMOS then takes its current through a copy of the PMOS bias unit. A 20 kOhm sensor draws
* 10 uA, and the limit tracks Iref. The count has the bypass closed and the full drive.
XML source_limit bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 10 units of XMB2, 1.25 Iref: above the 10 uA of 20 kOhm with the class-AB share at the lowest Iref
XMLB source_limit limit_hold VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass, about 1 kOhm against the output PMOS's 1/gm of several kOhm, so the count keeps its phase margin
XMHN limit_hold reset_bar VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter, minimum size
XMHP limit_hold reset_bar VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter on VDDA, so the bypass opens fully with VDDD below VDDA
XMO2 OUT gate_n VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide for 21 uA sink at low gate drive

* Miller compensation with nulling resistors
* Rz sits well above 1/gm of the output devices, so the zero is in the left half plane and adds phase
* near the unity-gain frequency. Compensation into the cascode sources rang near 100 MHz with this light load.
XRZ1 OUT zero_p VSSA sky130_fd_pr__res_high_po w=0.69 l=86 $ about 42 kOhm, puts the zero near the output pole; 45 kOhm left a slow tail in SUM's settling
XRZ2 OUT zero_n VSSA sky130_fd_pr__res_high_po w=0.69 l=86 $ matches XRZ1
XCC1 zero_p gate_p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 $ 0.15 pF, 38 MHz unity gain; 8 um left 56.6 deg at ff on the drawn wiring, and more slows SUM in a Q-high cycle
XCC2 zero_n gate_n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 $ matches XCC1

* integrating capacitor
XCI1 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ Cint unit, 1.8 pF
XCI2 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ Cint unit, 1.8 pF
XCI3 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ Cint unit, 1.8 pF
XCI4 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ Cint unit, 1.8 pF
XCI5 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ Cint unit, 1.8 pF

* reset switch
XMR1 OUT INT_RST SUM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt so it conducts at VCM with 1.62 V, long L against off leakage, wide to settle Cint in about 1 us
XMR2 OUT reset_bar SUM VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at the fast corners, long L: at 0.15 um it leaks 40 nA/um at ff and 85 C

* power-down clamps
XMD1 IB_INT disable VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum size
XMD2 bias_p ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, L=0.5 as a 0.15 um PMOS leaks about 35 nA/um at ff and 85 C
XMD3 casc_p ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, L=0.5 as a 0.15 um PMOS leaks about 35 nA/um at ff and 85 C
XMD4 class_p ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, L=0.5 as a 0.15 um PMOS leaks about 35 nA/um at ff and 85 C
XMD5 casc_n disable VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum size
XMD6 class_n disable VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum size
XMD7 branch_left disable VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum size
* Both output gates go low when disabled, so the output PMOS parks OUT at VDDA. The lvt output and control
* PMOS leak tens of nA per um at ff and 85 C, and this keeps full VDDA off them.
XMD8 gate_p disable VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum size
XMD9 gate_n disable VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum size

.ends armos_integ
