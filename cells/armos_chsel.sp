* armos_chsel: channel cascodes with gate and Kelvin sense switches
.subckt armos_chsel VDDA VSSA GATE SENSE SUM SNS REXT SEL_OPEN SEL_EXT SEL_SNS

* select complements
XIOP open_b SEL_OPEN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only; L = 0.5 keeps ff 85 C leakage low
XION open_b SEL_OPEN VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only; L = 0.5 keeps ff 85 C leakage low
XIEP ext_b SEL_EXT VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only; L = 0.5 keeps ff 85 C leakage low
XIEN ext_b SEL_EXT VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only; L = 0.5 keeps ff 85 C leakage low
XISP sns_b SEL_SNS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only; L = 0.5 keeps ff 85 C leakage low
XISN sns_b SEL_SNS VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only; L = 0.5 keeps ff 85 C leakage low

* cascodes, two 5 um fingers each with SUM on the shared middle drain
XCOPEN SUM gate_open open VSSA sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same as the others so the open count sees the same leakage
XCEXT SUM gate_ext REXT VSSA sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ weak inversion at 2 to 10 uA for gm; L = 1 keeps off leakage at pA
XCSNS SUM gate_sns SNS VSSA sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ weak inversion at 2 to 10 uA for gm; L = 1 keeps off leakage at pA

* gate switches and pull-downs
XGON GATE SEL_OPEN gate_open VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only gate charge
XGOP GATE open_b gate_open VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the 0.8 to 1 V gate level
XPDO gate_open open_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pull-down only
XGEN GATE SEL_EXT gate_ext VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only gate charge
XGEP GATE ext_b gate_ext VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the 0.8 to 1 V gate level
XPDE gate_ext ext_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pull-down only
XGSN GATE SEL_SNS gate_sns VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only gate charge
XGSP GATE sns_b gate_sns VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the 0.8 to 1 V gate level
XPDS gate_sns sns_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pull-down only

* Kelvin sense switches
XSO open SEL_OPEN SENSE VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pad is at 0.2 V, NMOS alone; L = 0.5 for low off leakage
XSE REXT SEL_EXT SENSE VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pad is at 0.2 V, NMOS alone; L = 0.5 for low off leakage
XSS SNS SEL_SNS SENSE VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pad is at 0.2 V, NMOS alone; L = 0.5 for low off leakage

.ends armos_chsel
