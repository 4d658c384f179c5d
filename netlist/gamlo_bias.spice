* GAMLO dynamic bias

* Tail mirror with a filtered gate, loop T holding TAIL at VDD/7 by moving VBN,
* VBP from a complementary replica of the pairs, and loop CM holding CT at VDD/2
* through a correction device in the replica. A preset pulse PST (EN to about
* 9.5-10.1 ns after it as drawn) boosts the tail-gate source, presets VBN and
* VBP to their own start values, clamps CT to VDD/2 and holds loop T off; DAMP
* (EN to 12.5-13.3 ns after it as drawn) damps the tank while the bias settles,
* so the start grows from the seed (13.5 ns after EN in the benches). Both
* pulses end when a ramp, a mirror current from IBIAS into a MOS capacitor,
* crosses an inverter's threshold: t = C * VDD/2 / I, with no resistor in it
* (an RC delay spread 5.9-10.5 ns over the corners; the ramps 10.3-11.7 ns).
* Two slower ramps of the same kind join the tail filter's capacitor CX to TG
* (CN, near 70 ns) and release the filter (REL, 227-236 ns after EN over the
* corners as drawn).
* At REL VBN and VBP also pass to their own RC filters and OCM takes a hold
* capacitor (the end of the file): loop T's output is then VBNI, the replica's
* VBPI, and the ports VBN and VBP are the filtered nodes.
* The mirror unit is an nfet_01v8 W=4 L=0.5 at 20 uA.
.subckt gamlo_bias IBIAS EN CT TAIL VBN VBP NBUF DAMP VDD VSS

* enable inverter, 4x the minimum: ENB carries about 64 fF of wiring on the
* drawing, and the W=1/2 first cut started the ramps 0.3-0.7 ns late there
XIE_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIE_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6

* delay EN for the preset pulse: a ramp, 160 uA from PD (1:5 of the PD diode)
* into a pfet MOS capacitor (about 1.0 pF, inverted over the whole ramp: VSG
* 1.8 V down to 0.9 V), reset while EN is low; PST ends 9.5-10.1 ns after EN
* over the corners as drawn. W=37.6 ended it 10.4-11.0 ns after EN on the
* drawing (8.0-8.6 ns on the schematic), too close to the damping's end.
* A MIM here would follow its own +-11.5 % corners; the gate oxide moves less
XMRPP ENP PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XRPR ENP ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDP VDD ENP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=31.6 nf=8 ad=2.05 as=2.57 pd=18.1 ps=22.6
XIP1_n ENPB ENP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1_p ENPB ENP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP2_n ENPD ENPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2_p ENPD ENPB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset pulse PS = EN and not ENPD (a NOR of ENB and ENPD)
XPN1 PS ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN2 PS ENPD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP1 PMID ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP2 PS ENPD PMID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drive about 0.2 pF of switch gates here and in the pairs: PSTB, then PST
XPI1_n PSTB PS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI1_p PSTB PS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPI2_n PST PSTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPI2_p PST PSTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6

* delay EN for the damping pulse: the same ramp with a 1.5x larger capacitor.
* As drawn, DAMP passes the switch's threshold (CT + 0.6 V) 12.5-13.3 ns after
* EN (ff_cold first; ss_cold last, where CT sits near 0.3 V), 1.0-0.2 ns before
* the seed and about 3 ns after PST, once VBN, VBP and CT have settled. Later
* and the switch still holds the tank at the seed (W=54: 13.8-14.5 ns as drawn,
* the seed shown as 0.04-0.19 mV for 0.4 mV); earlier and the drawn core's own
* kick at the damping's end grows before the seed (growth tau about 0.35 ns at
* ff_cold: 0.105 mV before the seed with 1.9 ns between them; 1.4-13 mV under
* mismatch with 4-6 ns). The 160 uA source is 16 um
* (the 4 um first cut moved the end by +-0.5 ns under mismatch)
XMRQ ENQ PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XRQR ENQ ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDD VDD ENQ VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=48 nf=8 ad=3.12 as=3.90 pd=26.3 ps=32.9
XIQ1_n ENQB ENQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIQ1_p ENQB ENQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIQ2_n ENQD ENQB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIQ2_p ENQD ENQB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* damping pulse DQ = EN and not ENQD; DAMP drives the tank's damping switch
XQN1 DQ ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2 DQ ENQD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP1 QMID ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQP2 DQ ENQD QMID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQI1_n DQB DQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQI1_p DQB DQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a weak pull-down (about 85 uA into the 0.25 pF of the damping gates): DAMP
* falls slowly through the switch's threshold (about 1.5 V with its source at
* VDD/2), so the switch keeps the two sides equal while its channel charge
* leaves; a fast edge left 0.1-0.3 mV of ringing under mismatch, and W=2 left a
* 0.007 mV kick on the drawn core at tt that grew to 0.056 mV before the seed.
* W=0.42 (about 40 uA) was too slow where CT still sits low (ss_cold, 0.3-0.5 V
* at the seed): the low-Vt switch stayed on past the seed and the seed showed
* as 0.15 mV; W=0.7 reached the threshold 0.7 ns later at ss_cold than at tt
XQI2_n DAMP DQB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.85 ad=0.25 as=0.25 pd=2.3 ps=2.3
XQI2_p DAMP DQB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release REL: a third ramp, 20 uA from PD (1:10 of the PD diode) into an
* nfet MOS capacitor (gate at VDD, inverted over the whole ramp: VGS 1.8 V
* down to 0.9 V; a pfet one left inversion near the trip at ss_cold and came
* 10 % early), reset while EN is low; REL rises 216-224 ns after EN. At
* 133-138 ns TAIL was still settling (31 mV at ss_cold) and reached the
* isolated gate through MT's Cgd: 0.88 % at ss_cold at the record's end
XMRR ENR PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRRR ENR ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDR ENR VDD ENR VSS sky130_fd_pr__nfet_01v8 L=4 W=144 nf=16 ad=9.88 as=11.2 pd=83.8 ps=97.0
XIR1_n ENRB ENR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIR1_p ENRB ENR VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIR2_n REL ENRB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIR2_p REL ENRB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bypass phase BY = EN and not REL (a NOR of ENB and REL), BYB its inverse
XBN1 BY ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 BY REL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 BMID ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2 BY REL BMID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBI_n BYB BY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBI_p BYB BY VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diode MR, always a diode so IBIAS never floats
XMR IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pre-mirror 1:10, switched by EN, into the pfet diode PD (200 uA: PD carries
* the gates of the boost mirrors, and 100 uA left it 3 ns late)
XMPRE PRE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=10 ad=5.8 as=6.96 pd=49.8 ps=57.6
XSPRE PD EN PRE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XMPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=3.48 pd=24.9 ps=29.2
XPUPD PD EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail gate source: 100 uA into a 5-unit diode (ratio 32 to MT), before the filter
XMPC TGR PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XMTD TGR TGR VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=5 ad=2.9 as=3.48 pd=24.9 ps=29.2

* boost the tail gate source 9x during the preset: 8 more units of MPC into
* 8 more units of MTD keep TGR at its own value while 0.9 mA charges TG.
* The sink switch opens on PS, one inverter before the source switch: the
* other order pulled TGR 30 mV low at the preset end
XMPCB TGB1 PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XSPCB TGR PSTB TGB1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
XMTDB TGB2 TGR VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=40 ad=23.2 as=24.4 pd=189 ps=198
XSTDB TGR PS TGB2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8

* tail filter: 4.8 Mohm on 0.97 pF of its own, the 1.9 pF tail gate and the
* 6.6 pF of CX, tau near 45 us; its own noise at 1 MHz is sqrt(4kT/R)/(2 pi f C).
* 1.2 Mohm left TG the largest term once VBN and VBP were filtered (2.0 of its
* 2.3 nV/rtHz, -112.9 dBc/Hz, at -1146 +- 116 MHz/V), and its noise reached
* VBP's port through the tail current and CT (1.8 nV/rtHz)
* TAIL still settles after REL (12-14 mV down in tune's lowest-code record) and
* reaches TG through MT's Cgd (0.30-0.65 mV at the record's end with REL at
* 137 ns). 13 pF of CX with W=32 switches read no better and made the
* release's step larger
* MT's gm/I is 12.5 /V, so 0.24 mV on TG is 0.3 % of the tail current
* XRF in four 1120 um quarters, each inner join held at TGR until REL by a small
* tap switch: drawn, the 4480 um resistor is a distributed RC line (its poly-to-
* substrate capacitance spread over 56 folds) whose slowest mode is near 80 ns;
* with its ends bypassed alone its middle still lagged TG's rise from 0 V by about
* 90 mV at REL, and emptied into TG afterwards: TG fell 1.5 mV over 200 ns and the
* residual read 0.96-2.48 % (drawn bias, tune over the corners). Quarters settle
* 16 times faster; W=1 taps put about 0.2 fC each on the line at REL
XRF1 TGR RFA VSS sky130_fd_pr__res_high_po W=0.35 L=1120
XRF2 RFA RFB VSS sky130_fd_pr__res_high_po W=0.35 L=1120
XRF3 RFB RFC VSS sky130_fd_pr__res_high_po W=0.35 L=1120
XRF4 RFC TG VSS sky130_fd_pr__res_high_po W=0.35 L=1120
XSBT1 TGR BY RFA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBT2 TGR BY RFB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBT3 TGR BY RFC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XCF 22 um (0.97 pF): at 40 um the preset could not charge TG in time at
* ss_cold (TG 0.725 against 0.763 V at the seed, the pfets' VSG 0.49 V, and the
* seed decayed to 0.017 mV before the core had gain)
XCF TG VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* bypass the filter resistor until the release; W=16 (about 200 ohm on 9.5 pF;
* W=8 was slow at ss_cold, where TG near 0.79 V leaves it little VGS). A pfet
* beside it was nearly off (VSG 0.75 V) and did not cancel its charge
XSBY TGR BY TG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* dummy on the TG side, driven by BYB, takes that charge back. W=10, not the
* textbook half (8): on the drawn network BY's wiring and the tap switches left TG
* 0.3-0.4 mV low after REL at tt (residual 0.41 / 0.53 %, lowest / highest code;
* 0.08 / 0.20 % with W=10 and XCF at 40 um, tune at tt, scratch run)
XSBYD TG BYB TG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=15.6
* bypass TG to TGR strongly during the preset (80 ohm on 2.8 pF); it opens
* while XSBY still holds TG, so its charge goes to the TGR diode
XSBYP TGR PST TG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
XPDTG TG ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CX, the tail filter's main capacitor: kept off TG for the preset (TG at
* 9.5 pF would arrive late) and charged meanwhile from TGC, a 2x copy of the
* tail gate source (MPC and MTD twice, 200 uA until REL), to TGR's own
* voltage. When the ENC ramp trips (near 70 ns, CN) one switch lets CX go from
* the copy and the next joins it to TG, which the bypass still holds on TGR:
* only the copy's mismatch, a few mV on 6.6 pF, is left to the bypass, settled
* before REL. Switching the copy's source and diode apart moved CX by 5-15 mV
XMRC ENC PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRRC ENC ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDC ENC VDD ENC VSS sky130_fd_pr__nfet_01v8 L=4 W=44 nf=4 ad=3.02 as=3.72 pd=25.6 ps=31.4
XIC1_n CNB ENC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIC1_p CNB ENC VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIC2_n CN CNB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIC2_p CN CNB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCX1 TGCS PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XMPCX2 TGCS PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XSCX TGC BYB TGCS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XMTDX1 TGC TGC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=5 ad=2.9 as=3.48 pd=24.9 ps=29.2
XMTDX2 TGC TGC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=5 ad=2.9 as=3.48 pd=24.9 ps=29.2
XSCC TGX CNB TGC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
* nfet MOS capacitor, gate on TGX, inverted at TG (0.7-0.8 V); XSCN is W=16
* because its channel noise into CX showed at TG (2.0 nV/rtHz at W=4)
XCX VSS TGX VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=100 nf=10 ad=5.8 as=6.96 pd=57.8 ps=69.6
XSCN TG CN TGX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XPDX TGX ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail MT, 160 units for 3.2 mA: the lowest-code amplitude is Rp-limited (the
* coil alone is 4.8 mS at ss_hot) and the start margin needs 1.6 mA a device
XMT TAIL TG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=640 nf=64 ad=92.8 as=94.0 pd=691 ps=701
* tail capacitor, 2 pF, takes the 2f0 current pulses
XCT TAIL VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* buffer bias: 20 uA into a W=2 L=0.5 diode
XMPB NBUF PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB NBUF NBUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference dividers, switched by EN: VTREF = VDD/7 for loop T; 10 kohm units
* and a small capacitor keep its time constant near 1.3 ns (26 uA)
XSREF RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRR1 RTOP R1 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRR2 R1 R2 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRR3 R2 R3 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRR4 R3 R4 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRR5 R4 R5 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRR6 R5 VTREF VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRR7 VTREF VSS VSS sky130_fd_pr__res_high_po W=0.35 L=10
* loop CM dividers, 7 units of 10 kohm each, switched at the bottom by EN:
* VCMR = VDD/7 and CTD = 2/7 of CT, so CT = VDD/2 balances them and the
* inputs sit near 0.25 V, inside a pfet pair's range for CT from 0 to 1.4 V
* at 1.71 V; tau near 1 ns
XRC1 VDD C1 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRC2 C1 C2 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRC3 C2 C3 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRC4 C3 C4 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRC5 C4 C5 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRC6 C5 VCMR VSS sky130_fd_pr__res_high_po W=0.35 L=10
* the bottom unit 5.4 % long: it takes out loop CM's own offset, which left CT
* 27 mV under VDD/2 at the start state and 18-21 mV under it in the settled
* window (the pfet pair's mirror sits 0.3 V below OCM); with the loop slowed
* after REL that error stood at 30-35 mV. 4 % left CT 9-29 mV under VDD/2 in
* the settled window on the drawn network (tt to ss_hot); each 0.1 um lifts CT
* about 7.6 mV
XRC7 VCMR CBOT VSS sky130_fd_pr__res_high_po W=0.35 L=10.54
XSCB CBOT EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XRS1 CT S1 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRS2 S1 S2 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRS3 S2 S3 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRS4 S3 S4 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRS5 S4 CTD VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRS6 CTD S6 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRS7 S6 SBOT VSS sky130_fd_pr__res_high_po W=0.35 L=10
XSSB SBOT EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6

* loop T: pfet-input 5T amplifier, TAIL on the inverting side, 40 uA tail
XMTT TTS PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loop T is off during the preset, so it does not pull VBN from its preset
XSTT TTAIL PST TTS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 TD1 VTREF TTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XMT2 VBNI TAIL TTAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
* the nfet loads are L=4 for their flicker noise, which led VBN's noise at
* L=1 (33 nV/rtHz each at 1 MHz), at the same W/L so TD1 keeps its headroom
XMT3 TD1 TD1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XMT4 VBNI TD1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
* loop T compensation, 1 pF on its output VBNI
XCCT VBNI VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* park VBNI at VDD in sleep (no path draws current: TG is low), so that at EN
* the generator diode pulls VBN down to its start value, the direction it is
* strong (the preset acts on the port; VBNI follows through the bypass)
XPUBN VBNI EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tank CM clamp for the preset: CT to VDD/2 through about 100 ohm a side
* (9 mA for the preset only), so the tank CM, which sleeps near VDD, has
* fallen before the gates and VBN settle, and does not drag them through the
* coupling capacitors afterwards
XCKP CT PSTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.06 pd=27.48 ps=32.06
XCKN CT PST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VBN preset to loop T's start value: a 1/4-scale pair nfet as a diode at
* 400 uA (the pair device's density at half the tail current) on about 650 ohm
* (VTREF at 400 uA), switched onto VBN for the preset only; the supply switch
* XSPG at W=10 dropped 0.3 V and starved it
XMPG VGS1 PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7
XSPG VBNG PSTB VGS1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7
XMNG VBNG VBNG VTG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.06 pd=27.48 ps=32.06
XRG VTG VSS VSS sky130_fd_pr__res_high_po W=1.41 L=1.8
* complementary switch: VBN near 1.2 V leaves an nfet alone weak at 1.71 V
XSGN VBN PST VBNG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
XSGP VBN PSTB VBNG VDD sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7

* VBP replica: 1/96 of an nfet from VBN plus the CM correction device (3/96
* from OCM) into 1/24 of a pfet, sources at TAIL; at OCM = VBN the replica is
* 1/24 of a pair nfet. MRN's gate is the filtered port VBN, which keeps loop
* T's output noise off the replica after REL
XMRN RND VBN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 kohm only: the first cut's 4 kohm lift put the replica in triode at ss_cold
* (VBP near 0.58 V), which capped the CM correction and left CT at 0.62 V
XRRN RND VBPI VSS sky130_fd_pr__res_high_po W=0.35 L=1
XMRP VBPI VBPI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* boost the replica during the preset (1/4 of a pair pfet) so VBP moves at
* 400 uA: the boost nfet is 1/8 of MT on TG, so the pfets' preset follows the
* tail current that has actually arrived. Switches sit in the drains, where
* their drop moves no VGS
XMRNB RNBD TG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=12.2 pd=94.5 ps=99.2
XSRNB RNBD PST RNS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
* lift the boost nfet's drain 0.27 V above VBP, 680 ohm
XRRNB RNS VBP VSS sky130_fd_pr__res_high_po W=1.41 L=2.4
XMRPB RPD VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.06 pd=27.48 ps=32.06
XSRPB RPD PST VBP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
XPUBP VBPI EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CM correction device, 4/96 of a pair nfet beside the replica nfet: OCM moves
* the replica current both ways around OCM = VBN (the first cut could only
* strengthen the pfets, and ran out of range at ss_cold)
XMCM RND OCM TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* preset OCM to VBN with the other presets, the centre of the correction range
XSOCn OCM PST VBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOCp OCM PSTB VBN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop CM: pfet-input 5T amplifier on the divided inputs, 80 uA tail from PD;
* CT low lifts OCM, which lowers VBP through MCM. W=8 inputs keep the tail
* saturated at ss_cold (VSG near 1.2 V). The tail current sets how far CT
* dips through the class-C transition, beyond the small-signal gain: at
* ss_hot, lowest code, 40/60/80 uA read 151/130/117 mV with 85 kohm below
XMCT CTL PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XMC1 CD1 VCMR CTL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XMC2 OCM CTD CTL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XMC3 CD1 CD1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 OCM CD1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loop CM compensation, 0.5 pF on OCM through 73 kohm (at tt): the zero near
* 4.4 MHz takes back the tank CM pole's phase (near 2.5 MHz), which left 14 deg
* with the bare capacitor.
* Hazard: above the zero OCM's pole is this resistor on OCM's own capacitance
* (its devices and 30 fF of wiring as drawn), near the 35 MHz crossover: L=120
* (120 kohm) read 44 deg at tt on the drawn network. A lower resistor alone
* deepened CT's dip (85 kohm: 151 against 136 mV at ss_hot); the 80 uA tail
* takes that back. A larger MIM (same zero) gained nothing (design notes)
XRZC OCM OCZ VSS sky130_fd_pr__res_high_po W=0.35 L=72
XCCC OCZ VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XPDCM OCM ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias filters after the release. VBN and VBP reach the pairs through RC
* filters after REL: RFN from loop T's output VBNI into CFN, RFP from the
* replica VBPI into CFP, 20 pF each (thin-oxide nfet MOS capacitors, inverted
* at 0.9-1.2 V). R into C leaves sqrt(4kT/R)/(2 pi fm C) above its corner:
* 0.6 nV/rtHz at 1 MHz from 2.4 Mohm on 20 pF. Until REL the presets and the
* loops drive the ports as before the filters, through bypass switches, and
* each capacitor sits off its port, held at the port's voltage: a unity-gain
* follower (5T, nfet inputs, 400 uA) drives it from EN, so the join at REL
* moves no bias node. VBP's capacitor is then taken over at CN (near 70 ns)
* by a 1.5 kohm tracking path from the replica, which takes out the
* follower's offset (2-4 mV; VBP's step at REL moves CT about 4 times as
* much once loop CM is slow); VBN's follower holds its capacitor until REL,
* since a tracking load on loop T's output slowed the loop 20-fold before
* REL and left TAIL 15 mV off VTREF there.
* After REL loop T's dominant pole is RFN-CFN (3.3 kHz; VBNI with its 1 pF the
* second): gain 0.06 at 1 MHz at tt, crossover near 120 kHz. Loop CM acts
* through MCM both on the replica (VBP, behind RFP-CFP) and on TAIL, MCM's
* current being drawn from TAIL; with CFP alone that direct path kept a gain
* of 0.8 at 1 MHz and 118 nV/rtHz on CT, which reached the ports through the
* pairs' 2.3 pF of coupling capacitance (11 % on 20 pF). So OCM takes a third
* capacitor, CFO, held by its own follower: loop CM's dominant pole is then
* OCM's (crossover near 100 kHz through TAIL, the VBP path rolled off below
* it) and its gain at 1 MHz is 0.09. CFO stays at 10 pF and its follower's
* input at W=2 because OCM's node costs loop CM margin before REL (a W=20
* input read 44.7 deg against 57 at the start state). The mid-rail switches
* (bypass, join) are W=20/40: at W=4/8 the ports lagged the presets by 60 mV
XLI_n RELB REL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLI_p RELB REL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* phases: PCH = EN and not CN (a NOR of ENB and CN), VBP's follower holds
* CFP; TRK = CN and not REL (a NOR of CNB and REL), CFP tracks VBPI
XHN1 PCH ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN2 PCH CN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP1 HMID ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP2 PCH CN HMID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHI_n PCHB PCH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHI_p PCHB PCH VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN1 TRK CNB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2 TRK REL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP1 TMID CNB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2 TRK REL TMID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTI_n TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI_p TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTPn VBPI TRK VPR VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTPp VBPI TRKB VPR VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
* tracking path, 1.5 kohm and the switch: tau near 50 ns over the 150 ns to REL
XRTP VPR VBPF VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
* follower bias, until REL only: 40 uA from PD into FBD (on IBIAS's gate the
* tails' 0.7 pF would slow the pre-mirror at EN), tails 10:1 (FN, FP) and 5:2 (FO)
XMFB FBS PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSFB FBD BYB FBS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFD FBD FBD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDFB FBD BYB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN filter: 2.4 Mohm, bypass until REL, CFN in two 9.9 pF halves
XRFN VBNI VBN VSS sky130_fd_pr__res_high_po W=0.35 L=2240
XSBNn VBNI BY VBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
XSBNp VBNI BYB VBN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7
XCFN1 VSS VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=150 nf=15 ad=20.3 as=23.2 pd=144.1 ps=164.6
XCFN2 VSS VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=150 nf=15 ad=20.3 as=23.2 pd=144.1 ps=164.6
XSJNn VBN REL VBNF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
XSJNp VBN RELB VBNF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7
* parked at VDD in sleep, as VBN is: the follower pulls it down at 400 uA;
* its loads are W=80 so that FND sits near the output (offset 7 mV at W=20)
XPUNF VBNF EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNT FNS FBD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7
* input on the port VBN, not on loop T's output VBNI: on the drawn network VBN sat
* 12-14 mV above VBNI before REL (ss_cold), so a capacitor held at VBNI joined
* 16 mV low and stepped VBN, and the tail with it, at REL (residual 0.55 % at tt)
XFN1 FND VBN FNS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XFN2 FNO VBNF FNS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XFN3 FND FND VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XFN4 FNO FND VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XSFNn FNO BY VBNF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XSFNp FNO BYB VBNF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* VBP filter: 4 Mohm, bypass until REL, CFP in two 9.9 pF halves
* XRFP in two halves, the join held at VBPI until REL (as XRF's quarters): whole,
* its middle would lag VBP's fall from VDD by tens of mV at REL (an RC estimate
* from XRF's measured line, not simulated on XRFP alone)
XRFP1 VBPI RFPA VSS sky130_fd_pr__res_high_po W=0.35 L=1870
XRFP2 RFPA VBP VSS sky130_fd_pr__res_high_po W=0.35 L=1870
XSBPT VBPI BY RFPA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBPn VBPI BY VBP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
XSBPp VBPI BYB VBP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7
XCFP1 VSS VBPF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=150 nf=15 ad=20.3 as=23.2 pd=144.1 ps=164.6
XCFP2 VSS VBPF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=150 nf=15 ad=20.3 as=23.2 pd=144.1 ps=164.6
XSJPn VBP REL VBPF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
XSJPp VBP RELB VBPF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7
XPUPF VBPF EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFPT FPS FBD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=6.96 pd=47.3 ps=55.7
XFP1 FPD VBPI FPS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XFP2 FPO VBPF FPS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XFP3 FPD FPD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XFP4 FPO FPD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=12.2 pd=94.5 ps=99.2
XSFPn FPO PCH VBPF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
XSFPp FPO PCHB VBPF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* OCM hold CFO, 9.9 pF, joined to OCM at REL. Its follower runs at 100 uA, so
* that it has reached OCM by about 90 ns and the kick of its inputs leaving
* slew is corrected before REL: at 25 uA it arrived near 205 ns and the 24 mV
* kick on OCM was still in CT at REL. Inputs W=4 L=0.5 (OCM's load stays near
* 10 fF), loads W=40: offset 9 mV at tt (35 mV with L=0.15 inputs, which moved
* CT 7 mV at REL)
XCFO VSS OCMF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=150 nf=15 ad=20.3 as=23.2 pd=144.1 ps=164.6
XSJOn OCM REL OCMF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSJOp OCM RELB OCMF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUOF OCMF EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFOT FOS FBD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=16.0
XFO1 FOD OCM FOS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFO2 FOO OCMF FOS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFO3 FOD FOD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
XFO4 FOO FOD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
XSFOn FOO BY OCMF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSFOp FOO BYB OCMF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.6
.ends gamlo_bias
