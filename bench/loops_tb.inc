* GAMLO loops benches: the oscillator, its probes and its stimuli
.include $ROOT/netlist/gamlo_coil.spice

* code end: hi = 0 lowest code, hi = 1 highest code (each deck's control part sets it)
.param hi = 0
.param bit = {hi*vdd}

* disturbances: 2 % of the tail current into TAIL at t_tb, then a CM current into the
* coil's centre tap at t_cb, once the class-C transition has passed, with REL held low
* through the record (the oscillating state before the release); kstep = 0 runs the
* reference. After the release the loops are slowed on purpose (crossovers near
* 100-170 kHz, the bias filters their dominant poles): a step there settles in
* microseconds, so that state is taken by .ac at the released operating point.
* Loop T's window is 140 ns, about four time constants of its slowest state (ss_cold
* before the release, crossover 4.7 MHz); loop CM's 60 ns.
* Every time and edge is a whole number of 3.125 ps steps
.param kstep = 0
.param itail = 48u
.param ict = 50u
.param t_tb = 50n
.param t_cb = 190n
.param t_stop_b = 250n
.param tseed = 15.5n
.param qseed = 1.06f
.csparam t_tb = {t_tb}
.csparam t_cb = {t_cb}
.csparam t_stop_b = {t_stop_b}

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* enable, 50 % point at 2 ns, through 1 kohm; en_dc = 1 for the operating points, 0 for
* the transients, which start from EN low
.param en_dc = 1
Ven en_src 0 dc {en_dc*vdd} pulse(0 {vdd} 1.95n 100p 100p 1 2)
Ren en_src EN 1k

* IBIAS 20 uA with 1 Mohm beside it, switched on with EN
Ibias VDD IBIAS dc {en_dc*20u} pulse(0 20u 1.95n 100p 100p 1 2)
Rbias VDD IBIAS 1meg

* static code bits through 1 kohm
Vbit bit_src 0 dc {bit} pwl(0 0 1n 0 1.1n {bit})
Rcc0 bit_src CC0 1k
Rcc1 bit_src CC1 1k
Rcc2 bit_src CC2 1k
Rcc3 bit_src CC3 1k
Rcm0 bit_src CM0 1k
Rcm1 bit_src CM1 1k
Rcm2 bit_src CM2 1k
Rcm3 bit_src CM3 1k
Rcm4 bit_src CM4 1k
Rcf0 bit_src CF0 1k
Rcf1 bit_src CF1 1k
Rcf2 bit_src CF2 1k
Rcf3 bit_src CF3 1k
Rcf4 bit_src CF4 1k
Rcf5 bit_src CF5 1k

* output load: 20 fF of MIM and the divider's input gate on each side
XCLp OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XCLn OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XGLp 0 OUTP 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGLn 0 OUTN 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the oscillator as in gamlo_dco, with the bias's VBN and CT ports brought out.
* This list must follow netlist/gamlo_dco.spice
Xcoil TP TN CTC gamlo_coil
Xpairs TP TN VBNP VBP TAIL DAMP VDD 0 gamlo_pairs
Xbias IBIAS EN CTB TAIL VBN VBP NBUF DAMP VDD 0 gamlo_bias
Xcoarse TP TN CC0 CC1 CC2 CC3 VDD 0 gamlo_coarse
Xmedium TP TN CM0 CM1 CM2 CM3 CM4 VDD 0 gamlo_medium
Xfine TP TN CF0 CF1 CF2 CF3 CF4 CF5 VDD 0 gamlo_fine
Xbuf TP TN OUTP OUTN NBUF EN VDD 0 gamlo_buf
XCfix TP TN sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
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

* release hold: REL pulled to 0 V through Rrelh (1 mohm holds it, 1 Tohm leaves it
* free). An operating point with EN high has every EN-timed delay in its final
* state, so the start state needs REL held as it is before the release; the
* oscillating records hold it too
Vrelh relh 0 dc 0
.param rrel = 1e12
Rrelh relh xbias.rel {rrel}

* CN hold: the ENC ramp node pulled to 0 V through Rench (1 mohm holds it as it is
* before its trip, so CN stays low: CX off TG, VBP's follower holding CFP and no
* tracking path on VBPI; 1 Tohm leaves it free). The start state before CN
Vench ench 0 dc 0
.param renc = 1e12
Rench ench xbias.enc {renc}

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

* a start from EN as in the tune bench: the seed is a differential charge within
* 100 ps (9.375 ps edges, 81.25 ps flat: 90.625 ps worth) at 15.5 ns, about 0.4 mV on
* the lowest code's tank; the loops' windows come long after the start
Iseed TN TP pulse(0 {qseed/90.625p} {tseed} 9.375p 9.375p 81.25p 1)
Istt 0 TAIL pulse(0 {kstep*itail} {t_tb} 200p 200p 1 2)
Istc 0 CTC pulse(0 {kstep*ict} {t_cb} 200p 200p 1 2)

* the vectors every analysis keeps: a transient that saves every node of the circuit
* grew ngspice to 5.8 GB over eight records and was killed for memory. Loop T's
* amplifier drives VBNI, which reaches the port VBN through the bypass before REL
.save v(TP) v(TN) v(TAIL) v(VBN) v(CTC) v(VDD) v(VBNP) v(CTB) i(Vpt) i(Vpc) i(vocmh)
+ v(xbias.vtref) v(xbias.rel) v(xbias.ttail) v(xbias.ocm) v(xbias.ctl) v(xbias.vbni)
+ v(xbias.cn)
