* off_switch, written in the form Magic extracts
.subckt off_switch TP TN CC VDD VSS
X0 TP a sky130_fd_pr__cap_mim_m3_1 l=8.4 w=8.4
X1 TN b sky130_fd_pr__cap_mim_m3_1 l=8.4 w=8.4
X2 a gn b VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X3 b gn a VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 a gn b VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X5 b gn a VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29
+ w=5 l=0.15
X6 a gn b VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X7 b gn a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.15
X8 gn CC VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X9 gn CC VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 pn gn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X11 pn gn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X12 a pn VSS sky130_fd_pr__res_high_po_0p35 l=60
X13 b pn VSS sky130_fd_pr__res_high_po_0p35 l=60
X14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=9.28 ps=68.64 w=4 l=0.15
X15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.15
Cw0 a VSS 1.2e-15
Cw1 VSS a 0.3f
Cw2 a b 1.0e-16
Cw3 gn VSS 2.5e-15
.ends off_switch
