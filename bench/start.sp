GAMLO start bench: start margin of the core at the lowest code, start-state operating point
.include $ROOT/netlist/gamlo_coil.spice
.include $ROOT/netlist/gamlo_dco.spice

* The start state is the operating point with EN high and no oscillation. Every
* figure comes from node voltages and source currents, so the bench runs on the
* extracted pairs (whose devices are renumbered) as on the schematic.
* Run A: an ideal differential source across TP/TN (ac 1) forces the tank
* voltage, so the pairs' drain current cannot return to their gates: the
* cross-coupling is broken and each gate sees only the coupling divider from
* the forced tank.
*   Y_d    = i_d / v_d, all of the loaded tank including the pairs (coil, banks,
*            gate resistors, buffer, pairs' gds and Cgd, their transconductance)
* Runs G1..G4: each pair device's transconductance, measured alone. TP, TN,
* TAIL, VBN, VBP and VDD are held at ac ground (1 F, open in the operating
* point), one gate is driven by an ac current, and the drain current that the
* TP/TN ground returns is read through a 0 V source:
*   gm_i   = Re( i_sense / v_gate_i ), i_sense into TP from the ground (the coupling MIMs, Cgd and Cgs are
*            lossless, so only the channel's transconductance is real)
* From run A's gate voltages:
*   G_neg  = Re( -(gm_n1 v_GN1 - gm_n2 v_GN2 + gm_p1 v_GP1 - gm_p2 v_GP2) / (2 v_d) )
*   G_loss = Re(Y_d) + G_neg, the loaded tank's loss without the pairs'
*            transconductance (their output conductance included)
*   start_margin = G_neg / G_loss at f0, where Im(Y_d) = 0
*   growth_tau = 2 C / (G_neg - G_loss), C = half of dIm(Y_d)/domega at f0

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* EN high from the operating point, through 1 kohm
Ven en_src 0 {vdd}
Ren en_src EN 1k

* IBIAS 20 uA with 1 Mohm beside it
Ibias VDD IBIAS 20u
Rbias VDD IBIAS 1meg

* lowest code: all bank bits low through 1 kohm
Rcc0 0 CC0 1k
Rcc1 0 CC1 1k
Rcc2 0 CC2 1k
Rcc3 0 CC3 1k
Rcm0 0 CM0 1k
Rcm1 0 CM1 1k
Rcm2 0 CM2 1k
Rcm3 0 CM3 1k
Rcm4 0 CM4 1k
Rcf0 0 CF0 1k
Rcf1 0 CF1 1k
Rcf2 0 CF2 1k
Rcf3 0 CF3 1k
Rcf4 0 CF4 1k
Rcf5 0 CF5 1k

* output load: 20 fF of MIM and the divider's input gate on each side
XCLp OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XCLn OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XGLp 0 OUTP 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGLn 0 OUTN 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut VDD 0 EN IBIAS CC0 CC1 CC2 CC3 CM0 CM1 CM2 CM3 CM4 CF0 CF1 CF2 CF3 CF4 CF5
+ OUTP OUTN gamlo_dco

* the forcing source: a short at DC (the coil is one), 1 V differential in run A
Vd xdut.tp xdut.tn dc 0 ac 1

* ac grounds for runs G1..G4, 1 aF (nothing) in run A; 0 V sources read the
* current that TP (and TN, through Vd's short) returns
Vsg xdut.tp sg 0
Cgtp sg 0 1e-18
Cgtl xdut.tail 0 1e-18
Cgvn xdut.vbn 0 1e-18
Cgvp xdut.vbp 0 1e-18
Cgdd VDD 0 1e-18
* the gate drives, off in run A
Ign1 0 xdut.xpairs.gn1 dc 0 ac 0
Ign2 0 xdut.xpairs.gn2 dc 0 ac 0
Igp1 0 xdut.xpairs.gp1 dc 0 ac 0
Igp2 0 xdut.xpairs.gp2 dc 0 ac 0

.control
set num_threads=1
op
let tail_v = v(xdut.tail)
let ct_v = v(xdut.ct)
let vbn_v = v(xdut.vbn)
let vbp_v = v(xdut.vbp)
let idd_ma = -i(vsup)*1e3
print tail_v ct_v vbn_v vbp_v idd_ma
* run A: the loaded tank driven across TP/TN
ac lin 201 1.5g 3.5g
let vdiff = v(xdut.tp) - v(xdut.tn)
* i(Vd) flows from xdut.tp into the source: the current it drives into TP is -i(Vd)
let yd = -i(vd) / vdiff
let yim = imag(yd)
let yre = real(yd)
let kn = -real((v(xdut.xpairs.gn1) - v(xdut.xpairs.gn2)) / vdiff)
let kp = -real((v(xdut.xpairs.gp1) - v(xdut.xpairs.gp2)) / vdiff)
let dyim = deriv(yim) / (2*pi)
* runs G1..G4: TP/TN (tied by Vd at 0 V ac), TAIL, VBN, VBP and VDD at ac ground
alter @vd[acmag] = 0
alter cgtp = 1
alter cgtl = 1
alter cgvn = 1
alter cgvp = 1
alter cgdd = 1
alter @ign1[acmag] = 1
ac lin 201 1.5g 3.5g
let gmn1 = -real(i(vsg) / v(xdut.xpairs.gn1))
alter @ign1[acmag] = 0
alter @ign2[acmag] = 1
ac lin 201 1.5g 3.5g
let gmn2 = -real(i(vsg) / v(xdut.xpairs.gn2))
alter @ign2[acmag] = 0
alter @igp1[acmag] = 1
ac lin 201 1.5g 3.5g
let gmp1 = -real(i(vsg) / v(xdut.xpairs.gp1))
alter @igp1[acmag] = 0
alter @igp2[acmag] = 1
ac lin 201 1.5g 3.5g
let gmp2 = -real(i(vsg) / v(xdut.xpairs.gp2))
* back to run A (plots ac1 to ac5 in run order)
setplot ac1
let gmn1 = ac2.gmn1
let gmn2 = ac3.gmn2
let gmp1 = ac4.gmp1
let gmp2 = ac5.gmp2
let ig = gmn1*v(xdut.xpairs.gn1) - gmn2*v(xdut.xpairs.gn2) + gmp1*v(xdut.xpairs.gp1) - gmp2*v(xdut.xpairs.gp2)
let gneg = -real(ig / (2*vdiff))
let gloss = yre + gneg
* a failed meas keeps an old value: preset each to a sentinel and test it
let f0 = -1
let gneg_f0 = -1
let gloss_f0 = -1
let kn_f0 = -1
let kp_f0 = -1
let dy_f0 = -1
meas ac f0 when yim=0 cross=1
if ( f0 > 0 )
  meas ac gneg_f0 find gneg at=f0
  meas ac gloss_f0 find gloss at=f0
  meas ac kn_f0 find kn at=f0
  meas ac kp_f0 find kp at=f0
  meas ac dy_f0 find dyim at=f0
  meas ac gmn1_f0 find gmn1 at=f0
  meas ac gmn2_f0 find gmn2 at=f0
  meas ac gmp1_f0 find gmp1 at=f0
  meas ac gmp2_f0 find gmp2 at=f0
end
if ( f0 > 0 & gneg_f0 > 0 & gloss_f0 > 0 & kn_f0 > 0 & kp_f0 > 0 & dy_f0 > 0 )
  let f0_ghz = f0/1e9
  let start_margin = gneg_f0/gloss_f0
  let c_pf = dy_f0/2*1e12
  let rp_ohm = 1/gloss_f0
  let gneg_ms = gneg_f0*1e3
  let gloss_ms = gloss_f0*1e3
  echo "f0_ghz = $&f0_ghz"
  echo "gneg_ms = $&gneg_ms"
  echo "gloss_ms = $&gloss_ms"
  echo "rp_ohm = $&rp_ohm"
  echo "kn = $&kn_f0"
  let gmn_ms = (gmn1_f0 + gmn2_f0)/2*1e3
  let gmp_ms = (gmp1_f0 + gmp2_f0)/2*1e3
  echo "gmn_ms = $&gmn_ms"
  echo "gmp_ms = $&gmp_ms"
  echo "kp = $&kp_f0"
  echo "c_pf = $&c_pf"
  if ( gneg_f0 > gloss_f0 )
    let growth_tau_ns = dy_f0/(gneg_f0 - gloss_f0)*1e9
    echo "growth_tau_ns = $&growth_tau_ns"
  else
    echo "start: no net gain at f0, growth_tau_ns not printed"
  end
  echo "start_margin = $&start_margin"
else
  echo "ERROR: start bench: a measure failed (f0, G_neg, G_loss, divider or C), no start_margin"
  quit 1
end
.endc
.end
