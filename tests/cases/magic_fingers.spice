* two_fingers, written in the form Magic extracts
.subckt two_fingers A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29
+ w=2 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
X4 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 A B sky130_fd_pr__cap_mim_m3_1 l=8.4 w=8.4
X6 G VDD VSS sky130_fd_pr__res_high_po_0p35 l=60
Cw0 A B 1.5e-15
Cw1 B A 0.5f
Cw2 A VSS 2.0e-16
.ends two_fingers
