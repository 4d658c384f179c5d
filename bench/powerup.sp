GAMLO power-up bench: VDD and IBIAS ramp with EN low, EN rises ten after VDD is up
.include $ROOT/netlist/gamlo_coil.spice
.include $ROOT/netlist/gamlo_dco.spice

* The start bench of a fast supply ramp (run outside CI: `make powerup`). Every other
* start bench begins from an operating point with VDD steady and EN low, where the
* bias network's ramp nodes are already reset; here VDD and the bias current rise from
* 0 in 10 ns with EN low, and EN rises ten later. The supply ramp carries the release
* ramp node ENR up through its MOS capacitor XCDR (gate on VDD); XRRR discharges it
* only while EN is low. powerup_post reads the record: REL and ENR when EN rises, REL's
* rise after EN, and the start-up time t90 (as the tune bench's) or the amplitude left
* where the oscillator does not start.
*
* Every source edge sits on the transient's 3.125 ps grid (ten a whole number of steps).
* VDD from 0 at tramp0 = 1 ns [320] to the corner's supply at tup = 11 ns [3,520].
* EN: 100 ps edge [32] from tup + ten, 50 % point at ten_50 = tup + ten + 50 ps.
* Seed 13.5 ns after EN's 50 % point, as in the tune bench; the record ends tspan after
* EN's 50 % point (400 ns: the tune bench's settled window, 350-400 ns after EN).
.param tramp0 = 1n
.param tup = 11n
.param ten = 20n
.param tspan = 400n
* (signoff's --at sets ten and tspan; each appears once on its own in braces)
.param ten_s = {ten}
.param tspan_s = {tspan}
.param ten50 = {tup + ten_s + 50p}
.param tseed = {ten50 + 13.5n}
.param tstop = {ten50 + tspan_s}
.csparam ten50 = {ten50}
.csparam tup = {tup}
.csparam tstop = {tstop}
.csparam tseed = {tseed}
* seed charge: 0.4 mV times 2.13 pF, NOM's tank capacitance at tt (the dco bench's
* nominal figure); this bench takes no .ac probe, so at the other corners the seed is
* 0.4 mV within the tank capacitance's spread
.param ctank = 2.13p
.param qseed = {0.4m*ctank}
.csparam qseed = {qseed}
.csparam ctank = {ctank}

* supply ramp through 1 ohm
Vsup vsup 0 pwl(0 0 {tramp0} 0 {tup} {vdd})
Rsup vsup VDD 1

* IBIAS 20 uA ramping with VDD, with 1 Mohm beside it
Ibias VDD IBIAS pwl(0 0 {tramp0} 0 {tup} 20u)
Rbias VDD IBIAS 1meg

* enable through 200 ohm, low until tup + ten
Ven en_src 0 pwl(0 0 {tup + ten_s} 0 {tup + ten_s + 100p} {vdd})
Ren en_src EN 200

* NOM code, CC = 8, CM = 16, CF = 32: set bits tied to VDD (they rise with it), the
* others to VSS, each through 500 ohm
Rcc0 0 CC0 500
Rcc1 0 CC1 500
Rcc2 0 CC2 500
Rcc3 VDD CC3 500
Rcm0 0 CM0 500
Rcm1 0 CM1 500
Rcm2 0 CM2 500
Rcm3 0 CM3 500
Rcm4 VDD CM4 500
Rcf0 0 CF0 500
Rcf1 0 CF1 500
Rcf2 0 CF2 500
Rcf3 0 CF3 500
Rcf4 0 CF4 500
Rcf5 VDD CF5 500

* output load: 20 fF of MIM and the divider's input gate on each side
XCLp OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XCLn OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XGLp 0 OUTP 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGLn 0 OUTN 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut VDD 0 EN IBIAS CC0 CC1 CC2 CC3 CM0 CM1 CM2 CM3 CM4 CF0 CF1 CF2 CF3 CF4 CF5
+ OUTP OUTN gamlo_dco

* seed: a differential charge within 100 ps: edges 9.375 ps [3], flat 81.25 ps [26],
* 90.625 ps worth
Iseed xdut.tn xdut.tp pulse(0 {qseed/90.625p} {tseed} 9.375p 9.375p 81.25p 1)

.save v(xdut.tp) v(xdut.tn) v(VDD) v(EN) v(xdut.xbias.rel) v(xdut.xbias.enr)
+ v(xdut.xbias.tg) v(xdut.ct) v(xdut.damp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3.125p $&tstop 0 3.125p
echo "powerup rusage: transient"
rusage time
let rel = v(xdut.xbias.rel)
let enr = v(xdut.xbias.enr)
let vdd_t = v(VDD)
let tg = v(xdut.xbias.tg)
wrdata powerup.dat v(xdut.tp) v(xdut.tn) rel enr vdd_t v(EN) tg v(xdut.ct) v(xdut.damp)
let ten_ns = ten50 * 1e9
let tup_ns = tup * 1e9
let tseed_ns = tseed * 1e9
echo "* powerup: EN's 50 % point, VDD's arrival and the seed (bench/powerup.sp)" > powerup_op.dat
echo "t_en_ns = $&ten_ns" >> powerup_op.dat
echo "t_vdd_up_ns = $&tup_ns" >> powerup_op.dat
echo "t_seed_ns = $&tseed_ns" >> powerup_op.dat
echo "qseed_c = $&qseed" >> powerup_op.dat
echo "ctank_f = $&ctank" >> powerup_op.dat
.endc
.end
