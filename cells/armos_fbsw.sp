* armos_fbsw: reference steering pair with its own dump regulator

.subckt armos_fbsw VDDA VSSA VCM IREF Q QB SUM

* steering pair
* The pair sits in its own n-well tied to IREF, so the switches see no body
* effect and the common source stays within 80 mV of VCM at 1.62 V.
XMS_SUM SUM GSUM IREF IREF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ under 80 mV drop at ss, small for low channel charge
XMS_DUMP DUMP GDUMP IREF IREF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ matches the SUM switch

* gate drivers
* Each gate falls through a strong NMOS and rises through a weak PMOS, so the
* incoming switch closes before the outgoing one opens.
XMD_SUMN GSUM Q VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-on edge
XMD_SUMP GSUM Q VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow turn-off edge
XMD_DMPN GDUMP QB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-on edge
XMD_DMPP GDUMP QB VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow turn-off edge
XMD_SHN GSHUNT QB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the dump driver, keeps both switch gates equally loaded
XMD_SHP GSHUNT QB VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the dump driver

* dump regulator amplifier
* The tail only conducts in the dump phase. Between dump phases the loop is
* open, and an amplifier left running would integrate its offset and the
* comparator's kicks on VCM onto the hold capacitor, so the shunt gate would
* drift towards a rail over a long run of Q high.
XMR_T1 TAILS VCM VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail unit 1 of 2, its gate on VCM sets the bias and turns it off in power-down
XMR_T2 TAILS VCM VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail unit 2 of 2
XMR_TS TAILR QB TAILS VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail switch, minimum size, carries under 2 uA
XMR_INP RBAL DUMP TAILR VSSA sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ WL 32 um2, low Vt leaves tail headroom at VCM 0.81 V, long L for low DIBL offset
XMR_INN ROUT VCM TAILR VSSA sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches the DUMP side
XMR_LD RDIODE RDIODE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, short enough to keep its mirror pole near 50 MHz
XMR_LO RMID RDIODE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, short enough to keep its mirror pole near 50 MHz

* load balance
* The diode and its matching cascode hold the output load's drain at the
* diode's level and bring the pair's drains within a few hundred mV of each
* other. Without them the pair held the dump node about 5 mV low at ff.
XMR_BD RBAL RBAL RDIODE RDIODE sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and short, one small Vsg keeps the pair drain above its tail at ss
XMR_BC ROUT RBAL RMID RMID sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the balance diode, own well like it

* shunt, enabled with the dump switch
* The shunt only conducts while the dump switch is closed. In the other phase
* its gate keeps the level that sank Iref, so the next dump phase starts with
* the right current and the dump node holds its charge near VCM.
XMR_EN SHDRN GSHUNT DUMP DUMP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driven like the dump switch, opens and closes with it
* Keep the shunt's gate area small. Its drain swings from VSSA to VCM at the
* start of each dump phase, and the gate-drain charge lands on the held gate.
XMR_SH SHDRN ROUT VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same W/L as before, sinks over 20 uA at ss and -20 C, a quarter of the gate area

* shunt gate kick cancel
* When the dump phase starts, the pair turning on and the shunt drain rising
* both push charge into the shunt gate. The channel of this device forms as
* GSHUNT falls at the same edge and takes a similar charge back out.
XMR_CANCEL GSHUNT ROUT GSHUNT VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ swept at ff on the open input, 1.5 um left half the kick

* shunt gate clamp
* Keep the shunt gate below VCM + |Vtp|. In power-down VCM is 0 V, so the gate
* wakes up near threshold and not at VDDA, where a long run of Q high during
* the integrator reset would otherwise hold it.
XMR_CL ROUT VCM VSSA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only pulls the idle gate down, off in operation

* regulator compensation
XRZ ROUT RZ VSSA sky130_fd_pr__res_high_po w=0.69 l=80 $ zero resistor, about 40 kOhm
XCZ1 RZ VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole and hold capacitor unit, about 1 pF
XCZ2 RZ VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole and hold capacitor unit
XCD1 DUMP VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dump decoupling unit, about 1 pF, holds the node through the edges
XCD2 DUMP VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dump decoupling unit

* hold node capacitance
* The shunt gate has about 25 fF of its own at edge speed, behind the 40 kOhm of
* XRZ, so 1 fF of wiring from a switching gate would kick it by some 80 mV.
* This unit holds such a kick under 6 mV and leaves the loop well damped.
XCR ROUT VSSA sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF on the held gate itself

.ends armos_fbsw
