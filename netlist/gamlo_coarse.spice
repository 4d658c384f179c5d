* GAMLO coarse bank

* Switch MIM pairs across the tank, weights 1,2,4,8
* Take capacitance out with a set bit: the switch opens
.subckt gamlo_coarse TP TN CC0 CC1 CC2 CC3 VDD VSS

* Buffer bit 0
* Drive gate high to close; pn biases the plates
XI0N gn0 CC0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0P gn0 CC0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ0N pn0 gn0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJ0P pn0 gn0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch bit 0
* 8.4 um square MIM: 146 fF per plate, 64 fF differential step
XC0P TP a0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=1
XC0N TN b0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=1
* Low-Vt W=40: 0.15-0.2 V more overdrive than the standard nfet at the same off
* capacitance, for branch Q at ss_hot (29.3 there on the standard device)
XS0 a0 gn0 b0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 m=1
* Bias plates: 0 V when on, VDD when off
* 55 kohm keeps the off-state loss low
* Hazard: off plates peak near 2.25 V against a 0 V gate
XR0A a0 pn0 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XR0B b0 pn0 VSS sky130_fd_pr__res_high_po W=0.35 L=60

* Buffer bit 1
XI1N gn1 CC1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P gn1 CC1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ1N pn1 gn1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJ1P pn1 gn1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch bit 1
XC1P TP a1 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=2
XC1N TN b1 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=2
XS1 a1 gn1 b1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 m=2
* Bias plates
XR1A a1 pn1 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XR1B b1 pn1 VSS sky130_fd_pr__res_high_po W=0.35 L=60

* Buffer bit 2
XI2N gn2 CC2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P gn2 CC2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2N pn2 gn2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJ2P pn2 gn2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch bit 2
XC2P TP a2 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=4
XC2N TN b2 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=4
XS2 a2 gn2 b2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 m=4
* Bias plates
XR2A a2 pn2 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XR2B b2 pn2 VSS sky130_fd_pr__res_high_po W=0.35 L=60

* Buffer bit 3
XI3N gn3 CC3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P gn3 CC3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ3N pn3 gn3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJ3P pn3 gn3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch bit 3
XC3P TP a3 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=8
XC3N TN b3 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=8
XS3 a3 gn3 b3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 m=8
* Bias plates
XR3A a3 pn3 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XR3B b3 pn3 VSS sky130_fd_pr__res_high_po W=0.35 L=60

.ends gamlo_coarse
