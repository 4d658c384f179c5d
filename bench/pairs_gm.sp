GAMLO core pairs alone: start-state negative conductance at 2.2 GHz
* The pairs biased at their start point from ideal sources: TAIL at VTREF 0.25 V,
* VBN 1.095 V and VBP at VDD - 0.99 V, the same values at every corner. Both from DC
* sweeps of this deck at tt on the schematic under `signoff sim ... --corner tt
* --schematic --samples 0 --at vbn=... --at vbpd=...` (scratch runs, not committed): the tail
* is 3.08 / 3.16 / 3.23 mA at VBN 1.092 / 1.094 / 1.096 V, so 3.2 mA at 1.095 V; the
* pfet pair carries 3.03 / 3.40 mA at VDD - 0.98 / 1.00 V, so the nfet pair's 3.2 mA
* (CM source under 0.1 mA) at VDD - 0.99 V. The tank common mode at VDD/2, damping
* switch off (DAMP low, as after the start). A 1 V differential .ac drive across TP/TN;
* the pairs' admittance Y = I(TP)/V(TP-TN) includes their own output conductance, the
* gate resistors, the off damping switch and the coupling divider. gneg_ms = -Re(Y).

.param vbn=1.095 vbpd=0.99
Vsup VDD 0 {vdd}
Vcm cm 0 {vdd/2}
Vtail TAIL 0 0.25
Vbn VBN 0 {vbn}
Vbp VBP 0 {vdd-vbpd}
Vdamp DAMP 0 0
Vp TP cm dc 0 ac 0.5
Vn TN cm dc 0 ac 0.5 180
X1 TP TN VBN VBP TAIL DAMP VDD 0 gamlo_pairs

.control
set num_threads=1
op
let itail_ma = 1e3*i(Vtail)
let ivdd_ma = -1e3*i(Vsup)
let icm_ma = 1e3*i(Vcm)
print itail_ma ivdd_ma icm_ma
ac lin 3 2.1G 2.3G
let y = -i(Vp)
let gneg = -1e3*real(y)
let gneg_ms = gneg[1]
let cpair = imag(y)/(2*pi*frequency)
let cpair_ff = 1e15*real(cpair[1])
print gneg_ms cpair_ff
.endc
.end
