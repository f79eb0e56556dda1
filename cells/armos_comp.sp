* armos_comp: clocked StrongARM comparator with NAND SR latch
.subckt armos_comp VDDA VSSA ENA CLK INP INN Q QB

* clock gate
* Every static PMOS here has L=0.5: at 0.15 um an off PMOS leaks about 35 nA/um at ff and 85 C.
XMG1 clock_bar CLK gate_mid VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack, 2x for the series pair
XMG2 gate_mid ENA VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack, 2x for the series pair
XMG3 clock_bar CLK VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up
XMG4 clock_bar ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up
XMG5 clock clock_bar VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four precharge gates
XMG6 clock clock_bar VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the NMOS for a sharp rising edge

* StrongARM
XMT1 tail clock VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, W=4 in all for a fast first phase, one unit each side of the pair
XMT2 tail clock VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMT1
* The input pair is drawn D A B in each half of one row, XM3 and XM4 between the halves, so each device is two
* 4 um fingers with drains of their own.
XM1A node_p INP tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, W=8 in all, lvt for overdrive at VCM 0.81 V, area for a few mV sigma
XM1B node_p INP tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit of XM1
XM2A node_n INN tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM1A
XM2B node_n INN tail VSSA sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM1B
XMD1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, pair row end
XMD2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, pair row end
XM3 decide_p decide_n node_p VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration NMOS
XM4 decide_n decide_p node_n VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM3
XM5 decide_p decide_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration PMOS
XM6 decide_n decide_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM5
XM7 decide_p clock VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, small to limit load on the outputs
XM8 decide_n clock VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM7
XM9 node_p clock VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge of the inner node, removes memory
XM10 node_n clock VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XM9

* output isolation
* The StrongARM nodes see only these equal inverters. Driven straight into the NAND latch, the state-dependent
* gate load of the latch gave about 14 mV of hysteresis.
XI1 decide_p_bar decide_p VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light, equal load on both decision nodes
XI2 decide_p_bar decide_p VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x PMOS
XI3 set_bar decide_p_bar VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch input
XI4 set_bar decide_p_bar VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x PMOS
XI5 decide_n_bar decide_n VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XI1
XI6 decide_n_bar decide_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XI2
XI7 reset_bar decide_n_bar VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XI3
XI8 reset_bar decide_n_bar VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XI4

* NAND SR latch
* decide_p falls when INP > INN and sets Q. ENA low forces QB high, so Q is low while the comparator is off.
XL1 q_latch set_bar latch_mid_p VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack
XL2 latch_mid_p qb_latch VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack
XL3 q_latch set_bar VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up
XL4 q_latch qb_latch VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up
XL5 qb_latch reset_bar latch_mid_n VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 stack, 1.5x for three in series
XL6 latch_mid_n q_latch latch_low_n VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 stack
XL7 latch_low_n ENA VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 stack, enable
XL8 qb_latch reset_bar VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3 pull-up
XL9 qb_latch q_latch VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3 pull-up
XL10 qb_latch ENA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3 pull-up, enable

* output buffers
XB1 q_mid q_latch VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first stage, light load on the latch
XB2 q_mid q_latch VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, 2x PMOS
XB3 Q q_mid VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives 20 fF of gate driver input
XB4 Q q_mid VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 20 fF, 2x PMOS
XB5 qb_mid qb_latch VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XB1
XB6 qb_mid qb_latch VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XB2
XB7 QB qb_mid VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XB3
XB8 QB qb_mid VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XB4

.ends armos_comp
