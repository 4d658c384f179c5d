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

* fixed tank capacitance, about 1.0 pF, that centres NOM near 2.44 GHz on the drawn
* pairs, coarse bank and bias network (their wiring adds about 0.2 pF across the
* tank): 22.0 um put NOM 2.0 MHz high at tt (dco, scratch run on the drawn core);
* 22.9 um centred the drawn coarse bank with the schematic pairs, 24.2 um the
* schematics
XCfix TP TN sky130_fd_pr__cap_mim_m3_1 W=22.0 L=22.0

* estimated wire loads of the top level, not drawn yet (the blocks' own wiring is in
* their extraction): tank rails 40 fF a side, outputs 10 fF
Cwire_tp TP VSS 40f
Cwire_tn TN VSS 40f
Cwire_op OUTP VSS 10f
Cwire_on OUTN VSS 10f
.ends gamlo_dco
