GAMLO coarse bank alone: capacitance per LSB, branch Q and device voltages
* Three copies of the block at codes 0 (every switch on, the largest C and the
* lowest Q), 1 (the LSB set) and 15 (every switch off), each driven
* differentially by .ac at a tank common mode of VDD/2. C = Im(Y)/w, Q = Im/Re.
* Two more copies, at codes 15 and 0, are driven by a sine of 1.6 V peak
* differential (0.8 V a side about VDD/2) at 2.7 GHz (the highest code at ff_cold swings 1.55 V, the largest
* of any corner) at every corner, for the peak voltage between any two terminals
* of each switch and driver.

Vsup VDD 0 {vdd}
Vcm cm 0 {vdd/2}

* code 0: CC3..CC0 = 0000
Vp0 TP0 cm dc 0 ac 0.5
Vn0 TN0 cm dc 0 ac 0.5 180
X0 TP0 TN0 0 0 0 0 VDD 0 gamlo_coarse
* code 1: CC0 = 1
Vp1 TP1 cm dc 0 ac 0.5
Vn1 TN1 cm dc 0 ac 0.5 180
X1 TP1 TN1 VDD 0 0 0 VDD 0 gamlo_coarse
* code 15: CC3..CC0 = 1111
Vp15 TP15 cm dc 0 ac 0.5
Vn15 TN15 cm dc 0 ac 0.5 180
X15 TP15 TN15 VDD VDD VDD VDD VDD 0 gamlo_coarse

* stress drive: code 15 (every switch off) and code 0 (every switch on)
.param vsw=0.8 fsw=2.7g
Vps TPS cm dc 0 sin(0 {vsw} {fsw})
Vns TNS cm dc 0 sin(0 {-vsw} {fsw})
XS15 TPS TNS VDD VDD VDD VDD VDD 0 gamlo_coarse
Vpo TPO cm dc 0 sin(0 {vsw} {fsw})
Vno TNO cm dc 0 sin(0 {-vsw} {fsw})
XS0 TPO TNO 0 0 0 0 VDD 0 gamlo_coarse

.control
set num_threads=1
op
ac lin 1 2.44G 2.44G
* current into TP from its source is -i(Vp); differential drive is 1 V
let w = 2*pi*2.44e9
let y0 = -i(Vp0)
let y1 = -i(Vp1)
let y15 = -i(Vp15)
let c0 = imag(y0)/w
let c1 = imag(y1)/w
let c15 = imag(y15)/w
let c_lsb_ff = 1e15*(c0 - c1)
let c_step_ff = 1e15*(c0 - c15)/15
let c0_ff = 1e15*c0
let c15_ff = 1e15*c15
let q_code0 = imag(y0)/real(y0)
let q_code15 = imag(y15)/real(y15)
* frequency step per LSB at 2.44 GHz, 2 nH ideal coil: tank C there is
* 2.13 pF differential; df = f*dC/(2C)
let df_lsb_mhz = 2440*(c_step_ff*1e-15)/(2*2.13e-12)
print c_lsb_ff
print c_step_ff
print c0_ff
print c15_ff
print q_code0
print q_code15
print df_lsb_mhz

* peaks over 3-6 ns, after the drive's first cycles. vpk_off: the largest peak
* between two terminals (drain, gate, source, body) of any off switch; vpk_on the
* same for the on switches; vpk_drv for the inverters, the pull-downs and the rail
* ties of both copies; vmin_off the off plates' lowest voltage
tran 1p 6n 3n
let vdd_v = v(VDD)
let vpk_off = 0
let vmin_off = 10
let vpk_on = 0
let vpk_drv = 0
foreach bit 0 1 2 3
  let va = v(xs15.a$bit)
  let vb = v(xs15.b$bit)
  let vg = v(xs15.gn$bit)
  let pk = vecmax(abs(va - vg))
  let pk = max(pk, vecmax(abs(vb - vg)))
  let pk = max(pk, vecmax(abs(va - vb)))
  let pk = max(pk, vecmax(abs(va)))
  let pk = max(pk, vecmax(abs(vb)))
  let pk = max(pk, vecmax(abs(vg)))
  let vpk_off$bit = pk
  let vpk_off = max(vpk_off, pk)
  let vmin_off = min(vmin_off, min(vecmin(va), vecmin(vb)))
  let va = v(xs0.a$bit)
  let vb = v(xs0.b$bit)
  let vg = v(xs0.gn$bit)
  let pk = vecmax(abs(va - vg))
  let pk = max(pk, vecmax(abs(vb - vg)))
  let pk = max(pk, vecmax(abs(va - vb)))
  let pk = max(pk, vecmax(abs(va)))
  let pk = max(pk, vecmax(abs(vb)))
  let pk = max(pk, vecmax(abs(vg)))
  let vpk_on = max(vpk_on, pk)
end
* drivers and ties: I (CC, gn, VDD, VSS), J (gn, hn, VDD, VSS), D (pa or pb, gn,
* VSS), T (a or b, hn, TP or TN, VSS) and U (a or b, gn, TP or TN, its n-well on
* TP or TN), every pair of terminals
foreach bit 0 1 2 3
  let vc = vdd_v
  let vg = v(xs15.gn$bit)
  let vh = v(xs15.hn$bit)
  let vpa = v(xs15.pa$bit)
  let vpb = v(xs15.pb$bit)
  let pk = max(vecmax(abs(vc - vg)), vecmax(abs(vdd_v - vg)))
  let pk = max(pk, max(vecmax(abs(vg)), vecmax(abs(vdd_v - vc))))
  let pk = max(pk, max(vecmax(abs(vg - vh)), vecmax(abs(vdd_v - vh))))
  let pk = max(pk, vecmax(abs(vh)))
  let pk = max(pk, max(vecmax(abs(vpa - vg)), vecmax(abs(vpb - vg))))
  let pk = max(pk, max(vecmax(abs(vpa)), vecmax(abs(vpb))))
  let pk = max(pk, max(vecmax(abs(v(TPS) - vh)), vecmax(abs(v(TNS) - vh))))
  let va = v(xs15.a$bit)
  let vb = v(xs15.b$bit)
  let pk = max(pk, max(vecmax(abs(v(TPS) - va)), vecmax(abs(v(TNS) - vb))))
  let pk = max(pk, max(vecmax(abs(va - vh)), vecmax(abs(vb - vh))))
  let pk = max(pk, max(vecmax(abs(va - vg)), vecmax(abs(vb - vg))))
  let pk = max(pk, max(vecmax(abs(v(TPS))), vecmax(abs(v(TNS)))))
  let pk = max(pk, max(vecmax(abs(v(TPS) - vg)), vecmax(abs(v(TNS) - vg))))
  let pk = max(pk, max(vecmax(abs(vdd_v - v(TPS))), vecmax(abs(vdd_v - v(TNS)))))
  let vpk_drv = max(vpk_drv, pk)
end
foreach bit 0 1 2 3
  let vc = 0*vdd_v
  let vg = v(xs0.gn$bit)
  let vh = v(xs0.hn$bit)
  let vpa = v(xs0.pa$bit)
  let vpb = v(xs0.pb$bit)
  let pk = max(vecmax(abs(vc - vg)), vecmax(abs(vdd_v - vg)))
  let pk = max(pk, max(vecmax(abs(vg)), vecmax(abs(vdd_v - vc))))
  let pk = max(pk, max(vecmax(abs(vg - vh)), vecmax(abs(vdd_v - vh))))
  let pk = max(pk, vecmax(abs(vh)))
  let pk = max(pk, max(vecmax(abs(vpa - vg)), vecmax(abs(vpb - vg))))
  let pk = max(pk, max(vecmax(abs(vpa)), vecmax(abs(vpb))))
  let pk = max(pk, max(vecmax(abs(v(TPO) - vh)), vecmax(abs(v(TNO) - vh))))
  let va = v(xs0.a$bit)
  let vb = v(xs0.b$bit)
  let pk = max(pk, max(vecmax(abs(v(TPO) - va)), vecmax(abs(v(TNO) - vb))))
  let pk = max(pk, max(vecmax(abs(va - vh)), vecmax(abs(vb - vh))))
  let pk = max(pk, max(vecmax(abs(va - vg)), vecmax(abs(vb - vg))))
  let pk = max(pk, max(vecmax(abs(v(TPO))), vecmax(abs(v(TNO)))))
  let pk = max(pk, max(vecmax(abs(v(TPO) - vg)), vecmax(abs(v(TNO) - vg))))
  let pk = max(pk, max(vecmax(abs(vdd_v - v(TPO))), vecmax(abs(vdd_v - v(TNO)))))
  let vpk_drv = max(vpk_drv, pk)
end
print vpk_off0 vpk_off1 vpk_off2 vpk_off3
print vpk_off
print vmin_off
print vpk_on
print vpk_drv
.endc
.end
