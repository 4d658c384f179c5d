GAMLO core pairs alone: start-state negative conductance at 2.2 GHz
* The pairs biased at their start point from ideal sources: TAIL at VTREF 0.25 V,
* VBN 1.25 V (VTREF plus the VGS of a pair nfet at half a 3.1 mA tail at tt, from a
* DC sweep of this deck), VBP at VDD - 1.23 V (the pfet pair at the nfet pair's
* current at tt: the CM source then carries under 0.1 mA); the same values at
* every corner. The tank
* common mode at VDD/2, preset switches off (PST low). A 1 V differential .ac drive
* across TP/TN; the pairs' admittance Y = I(TP)/V(TP-TN) includes their own output
* conductance, the gate resistors and the coupling divider. gneg_ms = -Re(Y).

Vsup VDD 0 {vdd}
Vcm cm 0 {vdd/2}
Vtail TAIL 0 0.25
Vbn VBN 0 1.25
Vbp VBP 0 {vdd-1.23}
Vpst PST 0 0
Vp TP cm dc 0 ac 0.5
Vn TN cm dc 0 ac 0.5 180
X1 TP TN VBN VBP TAIL PST VDD 0 gamlo_pairs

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
