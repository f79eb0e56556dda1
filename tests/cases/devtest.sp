* devtest: one drawn device of each kind, for the layout primitives

.subckt devtest VDD VSS N1D N1G N2D N2G M5D M5G P3D P3G P4D P4G P4S P6D P6G R1A R1B R2A R2B C1T C1B C2T C2B
XM1 N1D N1G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 N2D N2G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM5 M5D M5G VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3 P3D P3G VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XM4 P4D P4G P4S P4S sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6 P6D P6G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XR1 R1A R1B VSS sky130_fd_pr__res_high_po w=0.69 l=6.47
XC1 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XR2 R2A R2B VSS sky130_fd_pr__res_high_po w=0.69 l=80
XC2 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends devtest
