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
XMA_P NLOAD VREF TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=80 nf=16 ad=11.6 as=13.05 pd=86.96 ps=97.83 $ WL 160 um2 for the 1 mV offset budget, standard Vt keeps TAIL above the follower gate
XMA_N FGATE VFB TAIL VDDA sky130_fd_pr__pfet_01v8 L=2 W=80 nf=16 ad=11.6 as=13.05 pd=86.96 ps=97.83 $ WL 160 um2 for the 1 mV offset budget, standard Vt keeps TAIL above the follower gate
XMA_LD NLOAD NLOAD VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ WL 60 um2, strong inversion keeps gm at a third of the pair's
XMA_LO FGATE NLOAD VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ WL 60 um2, strong inversion keeps gm at a third of the pair's

* follower and Rref
XMF XCAS FGATE VFB VSSA sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=13.16 $ 14 uA near moderate inversion, gm Rref about 5
XRREF1 VFB RR1 VSSA sky130_fd_pr__res_high_po w=0.69 l=6.47 $ Rref unit, 3.57 kOhm
XRREF2 RR1 RR2 VSSA sky130_fd_pr__res_high_po w=0.69 l=6.47 $ Rref unit, 3.57 kOhm
XRREF3 RR2 RR3 VSSA sky130_fd_pr__res_high_po w=0.69 l=6.47 $ Rref unit, 3.57 kOhm
XRREF4 RR3 VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=6.47 $ Rref unit, 3.57 kOhm

* loop compensation
XCC FGATE VSSA sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ dominant pole, about 0.7 pF

* mirror input with cascode bias
* Rcas drops Iref times four units (0.2 V at every corner), which sets the
* main devices' Vsd and puts the cascode gates on the follower drain.
XRCAS1 MGATE RC1 VSSA sky130_fd_pr__res_high_po w=0.69 l=6.47 $ Rref unit, ratio to Rref fixes 0.2 V
XRCAS2 RC1 RC2 VSSA sky130_fd_pr__res_high_po w=0.69 l=6.47 $ Rref unit, ratio to Rref fixes 0.2 V
XRCAS3 RC2 RC3 VSSA sky130_fd_pr__res_high_po w=0.69 l=6.47 $ Rref unit, ratio to Rref fixes 0.2 V
XRCAS4 RC3 XCAS VSSA sky130_fd_pr__res_high_po w=0.69 l=6.47 $ Rref unit, ratio to Rref fixes 0.2 V
XMM_IN NIN MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=48 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ 8 units of 6/4, WL 192 um2 for about 0.3 % mirror sigma, low Vt for headroom at 1.62 V
XMC_IN MGATE XCAS NIN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ cascode, 8 units of 6/0.5

* IREF output, 1:1
XMM_REF NREF MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=48 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ matches the input, 8 units
XMC_REF IREF XCAS NREF VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ cascode, 8 units

* IB_INT output, 1:8
XMM_INT NINT MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit, Iref/8
XMC_INT IB_INT XCAS NINT VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, one unit

* pedestal, 1:64 then 4:1
XMM_PED NPED MGATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ Iref/64, 0.6 wide because the narrow-width effect adds a quarter at 0.75
XMC_PED PGATE XCAS NPED VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cascode for the Iref/64 copy
XMP_D1 PGATE PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit 1 of 4, long L for output resistance at SUM
XMP_D2 PGATE PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit 2 of 4
XMP_D3 PGATE PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit 3 of 4
XMP_D4 PGATE PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit 4 of 4
XMP_O IPED PGATE VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, Iref/256 out of SUM

* power-down clamps
XMX_BIAS IB_VI ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMX_MIR MGATE ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMX_FG FGATE ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMX_PED PGATE ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only

* wire load estimate
CW_FG FGATE VSSA 5f
CW_FB VFB VSSA 10f
CW_MG MGATE VSSA 30f
CW_XC XCAS VSSA 30f
CW_REF IREF VSSA 20f
CW_INT IB_INT VSSA 20f
CW_PED IPED VSSA 10f
.ends armos_vtoi
