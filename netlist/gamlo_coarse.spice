* GAMLO coarse bank

* Switch MIM pairs across the tank, weights 1,2,4,8
* Take capacitance out with a set bit: the switch opens
* Off plates: each plate is tied straight to its own tank rail (a to TP, b to TN)
* by a transmission gate, so it sits at the tank CM (VDD/2, held by loop CM) with
* the swing coupled on top: 0.2-1.7 V at 1.6 V peak differential, under 1.89 V to
* the 0 V gate, junctions reverse-biased. The tie carries only the MIM's small
* share of the swing, the plates follow the tank CM within tens of ns, and the
* bias draws no current. On plates go to 0 V through 55 kohm and a pull-down.
.subckt gamlo_coarse TP TN CC0 CC1 CC2 CC3 VDD VSS

* Buffer bit 0
* gn drives the switch gate (high closes), hn the rail ties (high when off)
XI0N gn0 CC0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0P gn0 CC0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ0N hn0 gn0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJ0P hn0 gn0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch bit 0
* 8.4 um square MIM: 146 fF per plate, 64 fF differential step
XC0P TP a0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=1
XC0N TN b0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=1
* Low-Vt W=40: 0.15-0.2 V more overdrive than the standard nfet at the same off
* capacitance, for branch Q at ss_hot (29.3 there on the standard device)
XS0 a0 gn0 b0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 m=1
* Bias plates: 0 V when on (55 kohm keeps the on-state loss low)
XR0A a0 pa0 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XR0B b0 pb0 VSS sky130_fd_pr__res_high_po W=0.35 L=60
* On: pa, pb to VSS
XD0A pa0 gn0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD0B pb0 gn0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Off: a to TP, b to TN through a transmission gate. The tank swings 0.2-1.6 V
* there: the low-Vt nfet conducts in the valleys, the low-Vt pfet (gate gn) at the
* peaks. The pfet's n-well is its source (TP or TN): no body effect at mid-supply,
* where at ss_cold both devices with their bodies on the rails are near off. An
* nfet alone rectified the swing (plates 0.15 V under the tank CM). On the plate,
* not behind the resistor: a tie into the small pa node (8 fF drawn) cost code-15
* Q 108 -> 34 at ss_hot, extracted
XT0A a0 hn0 TP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0B b0 hn0 TN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0A a0 gn0 TP TP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0B b0 gn0 TN TN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hn holds: the ties' gates couple the tank swing onto hn, 57 mV peak-to-peak
* and 29 mV over VDD at ff_cold without it; 105 fF of gate cuts it to a few mV
XK0 VSS hn0 VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Buffer bit 1
XI1N gn1 CC1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P gn1 CC1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ1N hn1 gn1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJ1P hn1 gn1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch bit 1
XC1P TP a1 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=2
XC1N TN b1 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=2
XS1 a1 gn1 b1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 m=2
* Bias plates
XR1A a1 pa1 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XR1B b1 pb1 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XD1A pa1 gn1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1B pb1 gn1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT1A a1 hn1 TP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1B b1 hn1 TN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1A a1 gn1 TP TP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1B b1 gn1 TN TN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1 VSS hn1 VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Buffer bit 2
XI2N gn2 CC2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P gn2 CC2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2N hn2 gn2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJ2P hn2 gn2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch bit 2
XC2P TP a2 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=4
XC2N TN b2 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=4
XS2 a2 gn2 b2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 m=4
* Bias plates
XR2A a2 pa2 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XR2B b2 pb2 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XD2A pa2 gn2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2B pb2 gn2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2A a2 hn2 TP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2B b2 hn2 TN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2A a2 gn2 TP TP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2B b2 gn2 TN TN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 VSS hn2 VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Buffer bit 3
XI3N gn3 CC3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P gn3 CC3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ3N hn3 gn3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJ3P hn3 gn3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch bit 3
XC3P TP a3 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=8
XC3N TN b3 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 m=8
XS3 a3 gn3 b3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 m=8
* Bias plates
XR3A a3 pa3 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XR3B b3 pb3 VSS sky130_fd_pr__res_high_po W=0.35 L=60
XD3A pa3 gn3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3B pb3 gn3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT3A a3 hn3 TP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3B b3 hn3 TN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3A a3 gn3 TP TP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3B b3 gn3 TN TN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 VSS hn3 VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends gamlo_coarse
