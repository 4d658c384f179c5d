GAMLO dco bench: NOM with the modulator running, then pushing pulses, tank .ac and bias .noise
.include $ROOT/netlist/gamlo_coil.spice
.include $ROOT/netlist/gamlo_dco.spice
.include $ROOT/bench/cosim_ctrl.inc

* fine word: integer 31, fraction 512/1024, so CF averages 31.5
.param gamlo_fint = 31
.param gamlo_frac = 512

* seed 12 ns after EN (EN's 50 % point at 2 ns), at every corner: a charge of 0.4 mV
* times the tank capacitance that the .ac probe below finds at NOM before the transient
* (the control part sets the pulse's height; this value of 2.13 pF stands only until then)
.param tseed = 14n
.param qseed = {0.4m*2.13p}

* pushing pulses from REFCLK edges 13, 16 and 19 (plus 0.5 ns), three periods each, the
* first to settle; VBP is held by its diode and the CM loop, so it takes 30 times the current
.param tpush = 414.75n
.param ivbn = 2u
.param ivbp = 60u
.param qtg = 20f

* supply through 1 ohm; Vsense carries the supply current
Vsup vsup 0 {vdd}
Rsup vsup vdd_s 1
Vsense vdd_s VDD 0
Vgnd VSS 0 0

* enable, 50 % point at 2 ns, through 1 kohm (dc values serve the small-signal runs)
Ven en_src 0 dc 0 pulse(0 {vdd} 1.95n 100p 100p 1 2)
Ren en_src EN 1k

* IBIAS 20 uA with 1 Mohm beside it, switched on with EN
Ibias VDD IBIAS dc 0 pulse(0 20u 1.95n 100p 100p 1 2)
Rbias VDD IBIAS 1meg

* NOM coarse and medium words, CC = 8 and CM = 16, through 1 kohm
Vone one_src 0 dc 0 pwl(0 0 1n 0 1.1n {vdd})
Rcc0 VSS CC0 1k
Rcc1 VSS CC1 1k
Rcc2 VSS CC2 1k
Rcc3 one_src CC3 1k
Rcm0 VSS CM0 1k
Rcm1 VSS CM1 1k
Rcm2 VSS CM2 1k
Rcm3 VSS CM3 1k
Rcm4 one_src CM4 1k

* reference clock, 32 MHz, first rising 50 % point at 8 ns, through 1 kohm into a clock buffer
* (edges on the 2 ps grid: a breakpoint between grid points stops the run with a too-small step)
Vclk clk_src 0 pulse(0 {vdd} 7.95n 100p 100p 15.55n 31.25n)
Rclk clk_src clk_pad 1k
Xclkbuf clk_pad VSS VSS VDD VDD REFCLK sky130_fd_sc_hd__buf_2

* reset asserted at 0.5 ns (an edge the controller sees) and released at 4 ns,
* between EN and the first clock edge
Vrst rst_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 3.95n 0 4.05n {vdd})
Rrst rst_src RST_N 1k

* output load: 20 fF of MIM and the divider's input gate on each side
XCLp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XCLn OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XGLp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGLn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut VDD VSS EN IBIAS CC0 CC1 CC2 CC3 CM0 CM1 CM2 CM3 CM4 CF0 CF1 CF2 CF3 CF4 CF5
+ OUTP OUTN gamlo_dco

* seed: a differential charge within 100 ps (10 ps edges, 80 ps flat: 90 ps worth)
Iseed xdut.tn xdut.tp pulse(0 {qseed/90p} {tseed} 10p 10p 80p 1)

* pushing: current pulses into VBN and VBP, then a charge into the tail gate
* (the tail filter, tau near 1 us, holds it to the end of the record)
Ipvbn VSS xdut.vbn pwl(0 0 {tpush} 0 {tpush+1n} {ivbn} {tpush+93.75n} {ivbn} {tpush+94.75n} 0)
Ipvbp VSS xdut.vbp pwl(0 0 {tpush+93.75n} 0 {tpush+94.75n} {ivbp} {tpush+187.5n} {ivbp}
+ {tpush+188.5n} 0)
Iptg VSS xdut.xbias.tg pulse(0 {qtg/1n} {tpush+187.5n} 100p 100p 0.9n 1)

* tank probe for .ac and .noise only: CT held at VDD/2 with EN low
Iac xdut.tp xdut.tn dc 0 ac 1
Vct ct_ref 0 {vdd/2}
Rct ct_ref xdut.ct 1e12
* the bias parks VBN at VDD in sleep, which with CT held at VDD/2 turns the pair
* nfets on across the tank (Rp read 23-35 ohm in some runs); for the probes VBN is
* pulled to 0 V through 100 ohm, so the pairs are off (open in the transient and
* in the bias nodes' .noise)
Vvbn vbn_ref 0 0
Rvbn vbn_ref xdut.vbn 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* keep the default truncation tolerance: XSPICE devices would lower it to 1
set xtrtol=7

* the loaded tank at NOM, EN low, pairs off, CT held at VDD/2 (CF reads 0 here, the
* controller unclocked: 0.15 % of the tank capacitance); VDD read back from the probe's
* reference sets the code bits' dc value. Its .ac gives the seed's size: the resonance
* (imaginary part of the impedance through zero) and C = 1/(w^2 * 2 nH), the coil's
* differential inductance (two 0.625 nH halves, k = 0.6); the seed's current pulse
* (90 ps worth) is set to 0.4 mV * C. The same .ac and the tank's .noise go to dco_post
* for the phase-noise estimate, a .noise-based estimate: ngspice's devices are silent
* in the transient and it has no periodic noise.
* Every small-signal run comes before the transient, from an operating point solved
* afresh: after the transient the operating point started from the record's last state
* and, in the simulator's HSPICE mode, settled at ss_cold and ff_cold on a false solution
* (TP at 2.78 V, above VDD), where the probe read Rp 34 ohm against 246 ohm before the
* transient (ss_cold, commit 32900d5). .noise needs every vector saved; the
* transient saves only what dco_post reads
save all
op
let vdd_dc = 2 * v(ct_ref)
set vdd_dc = "$&vdd_dc"
alter Vone dc = $vdd_dc
alter Rct resistance = 1k
alter Rvbn resistance = 100
ac lin 481 1.6g 4.0g
wrdata dco_tank_ac.dat v(xdut.tp, xdut.tn)
let zi = imag(v(xdut.tp) - v(xdut.tn))
meas ac fres_seed when zi=0 cross=1
let ctank_seed = 1 / ((2*pi*fres_seed)^2 * 2n)
let qseed_q = 0.4m * ctank_seed
let iseed_a = qseed_q / 90p
set iseed_v = "$&iseed_a"
echo "* seed sized on the probed tank (bench/dco.sp)" > dco_seed.dat
echo "ctank_seed_f = $&ctank_seed" >> dco_seed.dat
echo "qseed_c = $&qseed_q" >> dco_seed.dat
alter @Iseed[pulse] = [ 0 $iseed_v 14n 10p 10p 80p 1 ]
noise v(xdut.tp, xdut.tn) Iac lin 241 1.6g 4.0g
setplot previous
wrdata dco_tank_noise.dat onoise_spectrum

* bias nodes at 1 MHz: EN high, probe open
alter Rct resistance = 1e12
alter Rvbn resistance = 1e12
alter Ven dc = $vdd_dc
alter Ibias dc = 20u
echo "* bias node noise, V/rtHz, at f_hz" > dco_noise.dat
noise v(xdut.vbn) Iac lin 3 0.9meg 1.1meg
setplot previous
let vn = onoise_spectrum[1]
let fn = frequency[1]
echo "vn_vbn = $&vn" >> dco_noise.dat
echo "f_vbn = $&fn" >> dco_noise.dat
noise v(xdut.vbp) Iac lin 3 0.9meg 1.1meg
setplot previous
let vn = onoise_spectrum[1]
let fn = frequency[1]
echo "vn_vbp = $&vn" >> dco_noise.dat
echo "f_vbp = $&fn" >> dco_noise.dat
noise v(xdut.xbias.tg) Iac lin 3 0.9meg 1.1meg
setplot previous
let vn = onoise_spectrum[1]
let fn = frequency[1]
echo "vn_tg = $&vn" >> dco_noise.dat
echo "f_tg = $&fn" >> dco_noise.dat

* the probes' settings put back for the transient
alter Ven dc = 0
alter Ibias dc = 0
alter Vone dc = 0
delete all
save v(xdut.tp) v(xdut.tn) v(OUTP) v(OUTN) i(Vsense) v(xdut.vbn) v(xdut.vbp) v(xdut.xbias.tg) v(CF0) v(CF1) v(CF2) v(CF3) v(CF4) v(CF5) v(VDD)

* transient: start-up, settled window (REFCLK edges 9 to 13, 289-414 ns; the post's
* defaults), pushing steps. The window sits after the filter's release (about 225 ns
* after EN) and the tank CM's slow rise after the class-C transition: ending at
* 289 ns, the amplitude still rose 1.02 % over the 100 ns before (tt, mismatch sample
* 2, commit 177cc83), against the meter's 1 %
tran 2p 696n 0 2p
let vout = v(OUTP) - v(OUTN)
let code = (v(CF0) + 2*v(CF1) + 4*v(CF2) + 8*v(CF3) + 16*v(CF4) + 32*v(CF5)) / v(VDD)
wrdata dco.dat v(xdut.tp) v(xdut.tn) vout i(Vsense) v(xdut.vbn) v(xdut.vbp) v(xdut.xbias.tg) code
.endc
.end
