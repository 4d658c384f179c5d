* GAMLO DCO top

.subckt gamlo_dco VDD VSS EN IBIAS CC0 CC1 CC2 CC3 CM0 CM1 CM2 CM3 CM4
+ CF0 CF1 CF2 CF3 CF4 CF5 OUTP OUTN

* core and coil
Xcoil TP TN CT gamlo_coil
Xpairs TP TN VBN VBP TAIL DAMP VDD VSS gamlo_pairs
Xbias IBIAS EN CT TAIL VBN VBP NBUF DAMP VDD VSS gamlo_bias

* tuning banks
Xcoarse TP TN CC0 CC1 CC2 CC3 VDD VSS gamlo_coarse
Xmedium TP TN CM0 CM1 CM2 CM3 CM4 VDD VSS gamlo_medium
Xfine TP TN CF0 CF1 CF2 CF3 CF4 CF5 VDD VSS gamlo_fine

* output buffer
Xbuf TP TN OUTP OUTN NBUF EN VDD VSS gamlo_buf

* fixed tank capacitance, about 1.08 pF, that centres NOM near 2.44 GHz with the
* drawn coarse bank and the schematic pairs: 4.6 MHz high at tt (CI on commit
* d4568be; the bias network, drawn or not, adds nothing across the tank). With the
* drawn pairs too, 22.0 um put NOM 2.0 MHz high (dco, scratch run); 24.2 um
* centred the schematics
XCfix TP TN sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9

* estimated wire loads of the top level, not drawn yet (the blocks' own wiring is in
* their extraction): tank rails 40 fF a side, outputs 10 fF
Cwire_tp TP VSS 40f
Cwire_tn TN VSS 40f
Cwire_op OUTP VSS 10f
Cwire_on OUTN VSS 10f
.ends gamlo_dco
