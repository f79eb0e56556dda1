* armos_vtoi: V-to-I reference with Rref, cascoded PMOS mirror and pedestal sink

.subckt armos_vtoi VDDA VSSA ENA VREF IB_VI IREF IPED IB_INT

* enable inverter
XMEN_P ENB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, long L for low leakage
XMEN_N ENB ENA VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, long L for low leakage

* bias input and amplifier tail
XMB_D IB_VI IB_VI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA diode, moderate inversion
XMB_T1 TAIL IB_VI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail half, 1 uA copy of the diode
XMB_T2 TAIL IB_VI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail half, 1 uA copy of the diode

* input pair and load
* The pair is 4 quarters a side, WL 160 um2 a side for the 1 mV offset budget. Standard Vt keeps
* TAIL above the follower gate.
XMA_P1 NLOAD VREF TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ quarter of the VREF side, ABBA/BAAB quad
XMA_P2 NLOAD VREF TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ quarter of the VREF side, ABBA/BAAB quad
XMA_P3 NLOAD VREF TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ quarter of the VREF side, ABBA/BAAB quad
XMA_P4 NLOAD VREF TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ quarter of the VREF side, ABBA/BAAB quad
XMA_N1 FGATE VFB TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ quarter of the VFB side, ABBA/BAAB quad
XMA_N2 FGATE VFB TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ quarter of the VFB side, ABBA/BAAB quad
XMA_N3 FGATE VFB TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ quarter of the VFB side, ABBA/BAAB quad
XMA_N4 FGATE VFB TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ quarter of the VFB side, ABBA/BAAB quad
XMA_LD NLOAD NLOAD VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ WL 60 um2, strong inversion keeps gm at a third of the pair's
XMA_LO FGATE NLOAD VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ WL 60 um2, strong inversion keeps gm at a third of the pair's

* follower and Rref
XMF XCAS FGATE VFB VSSA sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 14 uA near moderate inversion, gm Rref about 5
XRREF1 VFB RR1 VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ Rref unit, 3.57 kOhm; 1.41 wide for half the mismatch of 0.69, whose head alone is 0.8 % a unit in the kit's mismatch model
XRREF2 RR1 RR2 VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ Rref unit, 3.57 kOhm
XRREF3 RR2 RR3 VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ Rref unit, 3.57 kOhm
XRREF4 RR3 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ Rref unit, 3.57 kOhm

* loop compensation
XCC FGATE VSSA sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ dominant pole, about 0.7 pF

* mirror input with cascode bias
* Rcas drops Iref times four units (0.2 V at every corner), which sets the
* main devices' Vsd and puts the cascode gates on the follower drain.
XRCAS1 MGATE RC1 VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ Rref unit, ratio to Rref fixes 0.2 V
XRCAS2 RC1 RC2 VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ Rref unit, ratio to Rref fixes 0.2 V
XRCAS3 RC2 RC3 VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ Rref unit, ratio to Rref fixes 0.2 V
XRCAS4 RC3 XCAS VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ Rref unit, ratio to Rref fixes 0.2 V
XMM_IN1 NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit 6/8 of 8, WL 384 um2 a side: at 6/4 the mirror took 0.86 % sigma of the gain at ss, now 0.5 %; low Vt for headroom at 1.62 V
XMM_IN2 NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the input
XMM_IN3 NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the input
XMM_IN4 NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the input
XMM_IN5 NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the input
XMM_IN6 NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the input
XMM_IN7 NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the input
XMM_IN8 NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the input
XMC_IN1 MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit 6/0.5 of 8
XMC_IN2 MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_IN3 MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_IN4 MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_IN5 MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_IN6 MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_IN7 MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_IN8 MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit

* IREF output, 1:1
XMM_REF1 NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of 8, matches the input
XMM_REF2 NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the IREF copy
XMM_REF3 NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the IREF copy
XMM_REF4 NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the IREF copy
XMM_REF5 NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the IREF copy
XMM_REF6 NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the IREF copy
XMM_REF7 NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the IREF copy
XMM_REF8 NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the IREF copy
XMC_REF1 IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit of 8
XMC_REF2 IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_REF3 IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_REF4 IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_REF5 IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_REF6 IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_REF7 IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit
XMC_REF8 IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit

* IB_INT output, 1:8
XMM_INT NINT MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit, Iref/8
XMC_INT IB_INT XCAS NINT VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, one unit

* pedestal, 1:64 then 4:1
XMM_PED NPED MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ Iref/64, 0.6 wide because the narrow-width effect adds a quarter at 0.75, L as the units
XMC_PED PGATE XCAS NPED VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cascode for the Iref/64 copy
XMP_D1 PGATE PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit 1 of 4, long L for output resistance at SUM
XMP_D2 PGATE PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit 2 of 4
XMP_D3 PGATE PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit 3 of 4
XMP_D4 PGATE PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit 4 of 4
XMP_O IPED PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, Iref/256 out of SUM

* dummies at the ends of the mirror array and the resistor row
XMM_DUM1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy, mirror row end
XMM_DUM2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy, mirror row end
XMM_DUM3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy, mirror row end
XMM_DUM4 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy, mirror row end
XMC_DUM1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy, cascode row end
XMC_DUM2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy, cascode row end
XMC_DUM3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy, cascode row end
XMC_DUM4 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy, cascode row end
XRDUM1 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ dummy, resistor row end
XRDUM2 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=14.3 $ dummy, resistor row end

* power-down clamps
XMX_BIAS IB_VI ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMX_MIR MGATE ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMX_FG FGATE ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMX_PED PGATE ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only

.ends armos_vtoi
