* ARMOS bias: beta-multiplier core, start-up, enable gating and the VCM divider
.subckt armos_bias VDDA VSSA ENA IB_DRV IB_VI VCM VCM_COMP VCM_DUMP

* enable inverter
XMIN1 enb ENA VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives four gates, L=0.5 for low leakage hot
XMIP1 enb ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for equal edges

* core
* Weak-inversion beta multiplier, I = n*UT*ln(8)/Rs, about 1 uA at tt.
XMN1 vn vn VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 1:8 pair, L=2 for matching
XMN2a vp vn src VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units make K=8
XMN2b vp vn src VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K=8
XMN2c vp vn src VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K=8
XMN2d vp vn src VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K=8
XMN2e vp vn src VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K=8
XMN2f vp vn src VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K=8
XMN2g vp vn src VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K=8
XMN2h vp vn src VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K=8
XMN_DUM1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, pair row end
XMN_DUM2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, pair row end
XRS1 src rs1 VSSA sky130_fd_pr__res_high_po w=0.69 l=47 $ four equal segments, 94 mV / 1 uA
XRS2 rs1 rs2 VSSA sky130_fd_pr__res_high_po w=0.69 l=47 $ Rs segment
XRS3 rs2 rs3 VSSA sky130_fd_pr__res_high_po w=0.69 l=47 $ Rs segment
XRS4 rs3 VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=47 $ Rs segment
XRS_DUM1 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=47 $ dummy, Rs row end
XRS_DUM2 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=47 $ dummy, Rs row end
XMP1 vp vp VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps VDDA-vp near 1.1 V at 1 uA
XMP2 vn vp VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMP1
XMP_DUM1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, load row end
XMP_DUM2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, load row end

* power-down clamps
XMC1 vn enb VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the NMOS gates off
XMC2 vp ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the PMOS gates off

* start-up
* A weak pull-up on kick turns XMS3 on until the core current pulls kick low through XMS2.
XMS1a kick VSSA pm VDDA sky130_fd_pr__pfet_01v8 L=20 W=0.55 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ two at the longest L, about 0.2 uA of pull-up
XMS1b pm VSSA pu VDDA sky130_fd_pr__pfet_01v8 L=20 W=0.55 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ second half of the weak pull-up
XMS4 pu enb VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cuts the pull-up in power-down
XMS2 kick vn VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4x core unit, overpowers XMS1 above a tenth of the core current
XMS3 vp kick vn VSSA sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak on purpose, a strong one clamps vp to vn and holds the core near 40 nA at ss
XMS5 kick enb VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up off in power-down

* bias outputs, 1 uA sinks
XMO1 IB_DRV vn VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the core unit
XMO2 IB_VI vn VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the core unit

* VCM divider
* 2 x 150 kOhm of res_high_po, 6 uA, so that VCM with the taps' capacitors behind it settles in about 1 us
* (1.8 us with 225 kOhm legs at ff, 85 C and high resistors, which left VCM moving during the count). VCM
* drives gates only, and the comparator and the dump regulator take it through taps of their own. Every
* segment is four series pieces of l = 40 as drawn.
XMD1 dtop enb VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against 150 kOhm, L=0.5 for low leakage when off
XRD1_1 dtop rd1_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ upper leg, one segment of 150 kOhm
XRD1_2 rd1_1 rd1_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRD1_3 rd1_2 rd1_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRD1_4 rd1_3 VCM VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRD2_1 VCM rd2_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ lower leg, same segment as the upper
XRD2_2 rd2_1 rd2_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRD2_3 rd2_2 rd2_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRD2_4 rd2_3 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRV_DUM1 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ dummy piece, divider row end
XRV_DUM2 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ dummy piece, divider row end
XMD2 VCM enb VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ discharges VCM in power-down
* The integrator's input pair kicks VCM through its tail when the reset switch releases SUM, about 4 mV on
* 2.5 pF. Four units halve that.
XCD1 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ VCM decoupling unit, 1.25 pF
XCD2 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ VCM decoupling unit
XCD3 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ VCM decoupling unit
XCD4 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ VCM decoupling unit

* filtered VCM taps
* The comparator's input pair and the dump regulator's gates each draw a charge at every clock or dump edge
* and hold it for half a cycle, which stepped VCM by about 4 mV. Each now has a tap of its own behind two
* divider segments, so their kicks stay off the integrator's VCM.
XRT1_1 VCM rt1_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ comparator tap, a divider segment
XRT1_2 rt1_1 rt1_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT1_3 rt1_2 rt1_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT1_4 rt1_3 tc1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT2_1 tc1 rt2_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ 300 kOhm with 1.25 pF: tau 0.38 us, a few per cent of a kick reaches VCM
XRT2_2 rt2_1 rt2_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT2_3 rt2_2 rt2_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT2_4 rt2_3 VCM_COMP VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XCT1 VCM_COMP VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ takes the comparator's kick
XRT3_1 VCM rt3_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ dump regulator tap
XRT3_2 rt3_1 rt3_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT3_3 rt3_2 rt3_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT3_4 rt3_3 td1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT4_1 td1 rt4_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ as the comparator tap
XRT4_2 rt4_1 rt4_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT4_3 rt4_2 rt4_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XRT4_4 rt4_3 VCM_DUMP VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ piece
XCT2 VCM_DUMP VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ takes the regulator's tail and pair kicks
.ends armos_bias
