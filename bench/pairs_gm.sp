GAMLO core pairs alone: start-state negative conductance at 2.2 GHz
* The pairs biased as the bias network biases them, from their own tail current at
* each corner: a 3.2 mA sink at TAIL, VBN servoed so that TAIL sits at VTREF (VDD/7),
* and VBP servoed so that the pfet pair carries the same 3.2 mA (the tank CM source
* then carries none). Both servos are bench probes: an error amplifier (1000 V/V on
* TAIL, 1 V/uA on the CM source's current) into a 1 ohm, 1 F low-pass and a tanh
* limit, so they set the operating point only and hold VBN and VBP at AC ground at
* 2.2 GHz, as the bias network's filter capacitors do. The limit keeps the operating
* point off a runaway solution (VBP at -2.6 kV) that an unlimited VBP servo found on
* the extraction. The tank
* common mode at VDD/2, damping switch off (DAMP low, as after the start). A 1 V
* differential .ac drive across TP/TN; the pairs' admittance Y = I(TP)/V(TP-TN)
* includes their own output conductance, the gate resistors, the off damping switch
* and the coupling divider. gneg_ms = -Re(Y).

.param itail=3.2m
Vsup VDD 0 {vdd}
Vcm cm 0 {vdd/2}
Vref vtref 0 {vdd/7}
Itail TAIL 0 {itail}
Vdamp DAMP 0 0
Vp TP cm dc 0 ac 0.5
Vn TN cm dc 0 ac 0.5 180
X1 TP TN VBN VBP TAIL DAMP VDD 0 gamlo_pairs

* VBN servo: TAIL above VTREF lowers VBN; tanh keeps it within 0.6-1.6 V
Ebn bn_err 0 vtref TAIL 1000
Rbn bn_err bn_f 1
Cbn bn_f 0 1
Bbn VBN 0 V = 1.1 + 0.5*tanh(v(bn_f)/0.5)

* VBP servo: current into the CM source (pfets over the nfets) raises VBP;
* VDD - VBP within 0.5-1.5 V
Hbp bp_err 0 Vcm 1e6
Rbp bp_err bp_f 1
Cbp bp_f 0 1
Bbp VBP 0 V = {vdd} - 1.0 + 0.5*tanh(v(bp_f)/0.5)

.control
set num_threads=1
op
let itail_ma = 1e3*@itail[current]
let ivdd_ma = -1e3*i(Vsup)
let icm_ua = 1e6*i(Vcm)
let vtail = v(TAIL)
let vbn = v(VBN)
let vbpd = v(VDD) - v(VBP)
print itail_ma ivdd_ma icm_ua vtail vbn vbpd
ac lin 3 2.1G 2.3G
let y = -i(Vp)
let gneg = -1e3*real(y)
let gneg_ms = gneg[1]
let cpair = imag(y)/(2*pi*frequency)
let cpair_ff = 1e15*real(cpair[1])
print gneg_ms cpair_ff
.endc
.end
