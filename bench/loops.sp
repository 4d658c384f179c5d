GAMLO loops bench: loop T and loop CM margins at the start state and oscillating
.include $ROOT/netlist/gamlo_coil.spice

* lowest code: all bank bits 0 (largest tank C, lowest Rp and amplitude)
.param ctank = 2.67p
* disturbances for the oscillating state: 2 % of the tail current into TAIL,
* then a CM current into the coil's centre tap; kstep = 0 runs the reference
.param kstep = 0
.param itail = 48u
.param ict = 50u
.param t_tail = 70n
.param t_ct = 150n
.param t_stop = 230n
.csparam t_tail = {t_tail}
.csparam t_ct = {t_ct}
.csparam t_stop = {t_stop}

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* EN high from the operating point, through 1 kohm
Ven en_src 0 {vdd}
Ren en_src EN 1k

* IBIAS 20 uA with 1 Mohm beside it
Ibias VDD IBIAS 20u
Rbias VDD IBIAS 1meg

* static code bits low through 1 kohm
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

* the oscillator as in gamlo_dco, with the bias's VBN and CT ports brought out
Xcoil TP TN CTC gamlo_coil
Xpairs TP TN VBNP VBP TAIL DAMP VDD 0 gamlo_pairs
Xbias IBIAS EN CTB TAIL VBN VBP NBUF DAMP VDD 0 gamlo_bias
Xcoarse TP TN CC0 CC1 CC2 CC3 VDD 0 gamlo_coarse
Xmedium TP TN CM0 CM1 CM2 CM3 CM4 VDD 0 gamlo_medium
Xfine TP TN CF0 CF1 CF2 CF3 CF4 CF5 VDD 0 gamlo_fine
Xbuf TP TN OUTP OUTN NBUF EN VDD 0 gamlo_buf
XCfix TP TN sky130_fd_pr__cap_mim_m3_1 W=24.2 L=24.2
Cwire_tp TP 0 40f
Cwire_tn TN 0 40f
Cwire_op OUTP 0 10f
Cwire_on OUTN 0 10f

* Tian probes: loop T from the bias's VBN to the pairs' VBN, loop CM from the
* coil's centre tap to the bias's CT; shorts outside their .ac runs
Vpt VBN VBNP dc 0 ac 0
Ipt 0 VBNP dc 0 ac 0
Vpc CTC CTB dc 0 ac 0
Ipc 0 CTB dc 0 ac 0

* CM amplifier input range: a DC sweep forces CT (the coil's centre tap and the
* bias's CT input) from 0.3 V to VDD - 0.3 V through Rctf, and holds the
* amplifier's output OCM at its operating point through Rocmh; the current the
* amplifier sinks from the held output is its output. Both resistors are
* 1 Tohm outside the sweep.
.param ct_lo = 0.3
.param ct_hi = {vdd - 0.3}
.csparam ct_lo = {ct_lo}
.csparam ct_hi = {ct_hi}
Vctf ctf 0 dc 0.9
Rctf ctf CTC 1e12
Vocmh ocmh 0 dc 0.6
Rocmh ocmh xbias.ocm 1e12

* seed the oscillation from the operating point with 20 mV (not a start-up
* run), then step TAIL and CT; 5 ps steps keep the carrier, the loops are
* at 10-50 MHz
Iseed TN TP pulse(0 {ctank*20m/100p} 1n 10p 10p 90p 1)
Istt 0 TAIL pulse(0 {kstep*itail} {t_tail} 200p 200p 1 2)
Istc 0 CTC pulse(0 {kstep*ict} {t_ct} 200p 200p 1 2)

.save v(TP) v(TN) v(TAIL) v(VBN) v(CTC) v(VBNP) v(CTB) i(Vpt) i(Vpc)
+ v(xbias.vtref) v(xbias.ocm) v(xbias.ctl) v(VDD) i(vocmh)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start-state operating point: EN high, no oscillation
op
let tail_op_v = v(TAIL)
let vtref_op_v = v(xbias.vtref)
let ct_op_v = v(CTC)
* the CM loop balances 2/7 of CT against VDD/7: its reference is VDD/2
let vhalf_op_v = v(VDD)/2
print tail_op_v vtref_op_v ct_op_v vhalf_op_v t_tail t_ct t_stop > loops_op.txt

* CM amplifier input range at the start-state operating point: the least
* slope of its output current against CT over 0.3 V .. VDD - 0.3 V must be
* positive (monotonic, tail saturated); the span is the steered tail current
let ocm_op_v = v(xbias.ocm)
alter @vocmh[dc] = ocm_op_v
alter rocmh = 1e-3
alter rctf = 1e-3
dc vctf $&ct_lo $&ct_hi 0.01
let cm_out_ua = i(vocmh) * (-1e6)
let cm_slope = deriv(cm_out_ua)
let cm_slope_min = vecmin(cm_slope)
let cm_span_ua = vecmax(cm_out_ua) - vecmin(cm_out_ua)
let cm_tail_vsd_min = vecmin(v(VDD) - v(xbias.ctl))
if ( length(cm_slope) > 100 )
  echo "cm_slope_min = $&cm_slope_min"
  echo "cm_span_ua = $&cm_span_ua"
  echo "cm_tail_vsd_min = $&cm_tail_vsd_min"
else
  echo "ERROR: loops bench: the CM input-range sweep did not run"
end
alter rocmh = 1e12
alter rctf = 1e12

* loop T: voltage run, then current run
alter @vpt[acmag] = 1
ac dec 20 1k 10g
wrdata loopt_v.dat v(VBNP)
alter @vpt[acmag] = 0
alter @ipt[acmag] = 1
ac dec 20 1k 10g
wrdata loopt_i.dat i(Vpt)
alter @ipt[acmag] = 0

* loop CM: voltage run, then current run
alter @vpc[acmag] = 1
ac dec 20 1k 10g
wrdata loopcm_v.dat v(CTB)
alter @vpc[acmag] = 0
alter @ipc[acmag] = 1
ac dec 20 1k 10g
wrdata loopcm_i.dat i(Vpc)
alter @ipc[acmag] = 0

* oscillating state: a reference run, then the same run with the two steps
tran 5p $&t_stop 0 5p
wrdata steps_ref.dat v(TP) v(TN) v(TAIL) v(VBN) v(CTC)
alterparam kstep = 1
reset
tran 5p $&t_stop 0 5p
wrdata steps.dat v(TP) v(TN) v(TAIL) v(VBN) v(CTC)
.endc
.end
