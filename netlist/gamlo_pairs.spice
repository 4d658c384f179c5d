* GAMLO core pairs

* Cross-coupled nfet and pfet pairs. Each gate sees the opposite drain through
* a MIM capacitor and takes its DC bias through a poly resistor from VBN or VBP.
* Sized for the start margin at the lowest code at ss_hot (bench/start.sp): the
* coil alone is 4.8 mS of the 6.5 mS loaded-tank loss there, so the pairs' gm
* through the divider must be about 2 x 6.5 mS; device capacitance is held to
* about 0.12 pF differential more than the first circuit, the range's margin
* at the highest code at ss_cold.
.subckt gamlo_pairs TP TN VBN VBP TAIL DAMP VDD VSS

* nfet pair, 24 fingers of 4 um: gm 16 mS, gds 0.8 mS at the 1.6 mA class-A
* start (ss_hot); the nfet gives the most gm per unit of tank capacitance
XMN1 TP GN1 TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24 ad=13.92 as=14.5 pd=109.9 ps=114.5
XMN2 TN GN2 TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24 ad=13.92 as=14.5 pd=109.9 ps=114.5

* pfet pair, the same width: gm 8.7 mS, gds 0.8 mS at 1.6 mA (ss_hot); wider
* pfets add capacitance faster than margin
XMP1 TP GP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=96 nf=24 ad=13.92 as=14.5 pd=109.9 ps=114.5
XMP2 TN GP2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=96 nf=24 ad=13.92 as=14.5 pd=109.9 ps=114.5

* coupling capacitors, 1.15 pF: divider ratio 0.90 (nfet) and 0.92 (pfet)
XCN1 TN GN1 sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCN2 TP GN2 sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCP1 TN GP1 sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCP2 TP GP2 sky130_fd_pr__cap_mim_m3_1 W=24 L=24

* gate bias resistors, about 1.5 kohm: R*C near 2 ns, so the gates follow VBN
* and VBP by the seed's time without preset switches; they cost 0.05 mS of
* loss against 8 kohm
XRN1 VBN GN1 VSS sky130_fd_pr__res_high_po W=0.35 L=1.5
XRN2 VBN GN2 VSS sky130_fd_pr__res_high_po W=0.35 L=1.5
XRP1 VBP GP1 VSS sky130_fd_pr__res_high_po W=0.35 L=1.5
XRP2 VBP GP2 VSS sky130_fd_pr__res_high_po W=0.35 L=1.5
* start damping: 120 um of low-Vt nfet across the tank while DAMP is high, so
* the bias settles with no differential gain and the start grows from the seed.
* The source sits at VDD/2, so the body effect leaves a standard nfet about
* 0.25 V of overdrive: at 40 um the tank still rang, growing, under mismatch
* while damped, and at 120 um it decayed with 1.4 ns only. The low-Vt device
* has about 0.2 V more overdrive and the same capacitance.
* Two mirrored halves, drains on opposite sides: one device put 1.2 um^2 more
* junction on TN than on TP, which turned the start's CM fall into a
* differential kick that grew before the seed (as drawn: each side owns half)
XDMP1 TP DAMP TN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=15 ad=8.7 as=9.28 pd=74.7 ps=76.8
XDMP2 TN DAMP TP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=15 ad=8.7 as=9.28 pd=74.7 ps=76.8
.ends gamlo_pairs
