* GAMLO fine bank

* Switch small PMOS varactors, weights 1 to 32
* Invert the channel with control high (C in); a set bit pulls it low
.subckt gamlo_fine TP TN CF0 CF1 CF2 CF3 CF4 CF5 VDD VSS

* Invert bit 0
XI0N vc0 CF0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0P vc0 CF0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Add varactors bit 0
* Use one unit on TP only: half a pair, 0.105 fF differential
* 0.42/0.26 unit sets the 60 kHz step; the imbalance is negligible
XV0P vc0 TP vc0 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* Dummy unit on TN, source and drain at VDD: the TP unit's state when bit 0 is
* clear (the lowest code, every even code), so both sides of the tank carry the
* same capacitance there and a common-mode step puts no charge into the
* differential mode before the seed
XV0D VDD TN VDD VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Invert bit 1
XI1N vc1 CF1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P vc1 CF1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Add varactors bit 1
XV1P vc1 TP vc1 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XV1N vc1 TN vc1 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Invert bit 2
XI2N vc2 CF2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P vc2 CF2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Add varactors bit 2
XV2P vc2 TP vc2 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XV2N vc2 TN vc2 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2

* Invert bit 3
* Scale the inverter from here: its output carries the varactor 2f current
XI3N vc3 CF3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XI3P vc3 CF3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* Add varactors bit 3
XV3P vc3 TP vc3 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XV3N vc3 TN vc3 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4

* Invert bit 4
XI4N vc4 CF4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XI4P vc4 CF4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
* Add varactors bit 4
XV4P vc4 TP vc4 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XV4N vc4 TN vc4 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* Invert bit 5
XI5N vc5 CF5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XI5P vc5 CF5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* Add varactors bit 5
XV5P vc5 TP vc5 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XV5N vc5 TN vc5 VDD sky130_fd_pr__pfet_01v8 L=0.26 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16

.ends gamlo_fine
