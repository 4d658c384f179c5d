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

* fixed tank capacitance, about 1.0 pF, that centres NOM near 2.44 GHz on the
* drawn pairs and coarse bank, whose wiring adds about 0.15 pF across the tank at
* NOM (24.2 um on the schematics put NOM at 2.356 GHz on the extracted blocks;
* 22.7 um put it at 2.4299 GHz). The 120 um low-Vt damping switch lowered NOM by
* another 10.4 MHz (schematic, dco at tt), so 22.4 um: NOM about 5 MHz under
* 2.44 GHz and the lowest code at ff_cold about 2.4 % under 2.36 GHz, the margin
* that binds (small-signal estimate scaled by the 22.7 um runs)
XCfix TP TN sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* estimated wire loads of the top level, not drawn yet (the blocks' own wiring is in
* their extraction): tank rails 40 fF a side, outputs 10 fF
Cwire_tp TP VSS 40f
Cwire_tn TN VSS 40f
Cwire_op OUTP VSS 10f
Cwire_on OUTN VSS 10f
.ends gamlo_dco
