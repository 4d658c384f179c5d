* GAMLO dynamic bias

* Tail mirror with a filtered gate, loop T holding TAIL at VTREF by moving VBN,
* VBP from a complementary replica of the pairs, and loop CM holding CT at VDD/2
* through a small correction device in the replica. The mirror unit is an
* nfet_01v8 W=4 L=0.5 at 20 uA.
.subckt gamlo_bias IBIAS EN CT TAIL VBN VBP NBUF VDD VSS

* enable inverter
XIE_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIE_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay EN for the start window: 100 kohm and 0.45 pF, about 30 ns to the trip point
XRD EN END VSS sky130_fd_pr__res_high_po W=0.35 L=100
XCD END VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XID1_n ENDB END VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XID1_p ENDB END VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XID2_n ENDLY ENDB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XID2_p ENDLY ENDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start window WIN = EN and not ENDLY (a NOR of ENB and ENDLY)
XWN1 WIN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWN2 WIN ENDLY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWP1 WMID ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWP2 WIN ENDLY WMID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

XWI_n WINB WIN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWI_p WINB WIN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay the filter's release from ENDLY: 240 kohm and 0.45 pF, about 75 ns
* to the trip point (release 107 ns after EN), so the tail gate is tied to
* TGR until TAIL has reached VTREF and MT is saturated; MT leaving triode
* with its gate isolated moved TG by 40 mV
XRD2 ENDLY END2 VSS sky130_fd_pr__res_high_po W=0.35 L=240
XCD2 END2 VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XID3_n END2B END2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XID3_p END2B END2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XID4_n REL END2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XID4_p REL END2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bypass phase BY = EN and not REL (a NOR of ENB and REL), BYB its inverse
XBN1 BY ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 BY REL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 BMID ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2 BY REL BMID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBI_n BYB BY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBI_p BYB BY VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset both gate biases to the tank CM for the start window: the pairs then
* sit at their self-biased point, where gm is highest
XPSN_n VBN WIN CT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSN_p VBN WINB CT VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XPSP_n VBP WIN CT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSP_p VBP WINB CT VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6

* reference diode MR, always a diode so IBIAS never floats
XMR IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pre-mirror 1:10, switched by EN, into the pfet diode PD
XMPRE PRE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=10 ad=5.8 as=6.96 pd=49.8 ps=57.6
XSPRE PD EN PRE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XMPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=3.48 pd=24.9 ps=29.2
XPUPD PD EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail gate source: 200 uA into a 10-unit diode, low impedance before the filter
XMPC TGR PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=3.48 pd=24.9 ps=29.2
XMTD TGR TGR VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=10 ad=5.8 as=6.96 pd=49.8 ps=57.6

* tail filter: 560 kohm on 0.9 pF of its own plus the 1.4 pF tail gate,
* tau near 1.3 us; the 2.3 pF total keeps the start charge at 1.7 pC.
* MT's gm/I is 12.5 /V, so 0.24 mV on TG is 0.3 % of the tail current
XRF TGR TG VSS sky130_fd_pr__res_high_po W=0.35 L=522
XCF TG VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* bypass the filter resistor until the release; W=2 (1.3 kohm on 2.3 pF)
* tracks TGR within 3 ns and alone would inject 0.5 mV
XSBY TGR BY TG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummy on the TG side, driven by BYB, takes that charge back:
* 0.02 mV is left on TG
XSBYD TG BYB TG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDTG TG ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail MT, 120 units for 2.4 mA; Vov near 0.14 V keeps it saturated at VTREF
XMT TAIL TG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=480 nf=48 ad=69.6 as=70.8 pd=519 ps=529
* tail capacitor, 2 pF, takes the 2f0 current pulses
XCT TAIL VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* buffer bias: 20 uA into a W=2 L=0.5 diode
XMPB NBUF PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB NBUF NBUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference dividers, switched by EN: VTREF = VDD/7, VHALF = VDD/2 (20 kohm units)
XSREF RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR1 RTOP R1 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRR2 R1 R2 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRR3 R2 R3 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRR4 R3 R4 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRR5 R4 R5 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRR6 R5 VTREF VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRR7 VTREF VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20
XSHALF HTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRH1 HTOP H1 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRH2 H1 H2 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRH3 H2 H3 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRH4 H3 VHALF VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRH5 VHALF H5 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRH6 H5 H6 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRH7 H6 H7 VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRH8 H7 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20
* reference filter capacitors
XCREF VTREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCHALF VHALF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* loop T: pfet-input 5T amplifier, TAIL on the inverting side, 40 uA tail
XMTT TTAIL PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 TD1 VTREF TTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XMT2 VBN TAIL TTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XMT3 TD1 TD1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 VBN TD1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loop T compensation, 1 pF on VBN
XCCT VBN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XPDBN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP replica: 1/24 of an nfet and of a pfet of the pairs, source at TAIL
XMRN VBP VBN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUBP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CM correction device, about 1/6 of the replica nfet
XMCM VBP OCM TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* loop CM: nfet-input 5T amplifier, CT on the inverting side, 20 uA tail
XMCT CTL IBIAS CS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSCT CS EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 CD1 VHALF CTL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 OCM CT CTL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 CD1 CD1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 OCM CD1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loop CM compensation, 0.5 pF on OCM through 130 kohm: the zero near
* 2.5 MHz cancels the tank CM pole, which left 14 deg with the bare capacitor
XRZC OCM OCZ VSS sky130_fd_pr__res_high_po W=0.35 L=120
XCCC OCZ VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XPDCM OCM ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gamlo_bias
