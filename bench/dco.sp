GAMLO dco bench: NOM with the modulator running, then pushing steps, tank .ac and bias .noise
.include $ROOT/netlist/gamlo_coil.spice
.include $ROOT/netlist/gamlo_dco.spice
.include $ROOT/bench/cosim_ctrl.inc

* fine word: integer 31, fraction 512/1024, so CF averages 31.5
.param gamlo_fint = 31
.param gamlo_frac = 512

* Every source edge sits on the transient's 6.25 ps grid (5,000 steps a REFCLK period);
* each time below is a whole number of steps, given in brackets.
* Windows, in one place: dco_windows.dat carries them to dco_post. The settled window
* runs from REFCLK edge 10 to edge 14, each plus 0.5 ns for the fine code (321.0 ns
* [51,360] to 446.0 ns [71,360]); the pushing steps follow it. The release guard:
* dco_post refuses a window that starts less than 50 ns after REL's rising 50 % point
* (--rel-guard-ns in signoff/gamlo.toml). REL rises 205-242 ns after EN over the corners
* and the five samples (CI on commit a89e833), so edge 9 (289.75 ns) left one sample
* 48.5 ns after it.
.param tclk = 7.95n
.param tper = 31.25n
.param edge_main0 = 10
.param edge_main1 = 14
.param tmain0 = {tclk + 50p + edge_main0*tper + 0.5n}
.param tmain1 = {tclk + 50p + edge_main1*tper + 0.5n}
.csparam tmain0 = {tmain0}
.csparam tmain1 = {tmain1}

* seed 13.5 ns after EN (EN's 50 % point at 2 ns), at every corner, as in the tune
* bench: a charge of 0.4 mV times the tank capacitance that the .ac probe below finds
* at NOM before the transient (the control part sets the pulse's height; this value of
* 2.13 pF stands only until then).
* 15.5 ns [2,480]; edges 12.5 ps [2], flat 75 ps [12]: 100 ps in all, 87.5 ps worth
.param tseed = 15.5n
.param qseed = {0.4m*2.13p}
.csparam tseed = {tseed}

* Pushing: after edge 14 the reference clock stops (15 pulses, edges 0 to 14), so the
* fine code holds one value and the modulator's dither leaves the frequency. Then eight
* steps of 25 ns [4,000] from 446.0 ns, 1 ns ramps [160], end 647.0 ns [103,520].
* Each node takes a current of both signs in its own pattern, orthogonal to the
* others' and to a constant and a linear drift (Walsh rows); the node with the
* largest integrated response, VBP, takes the fastest:
*   VBN  + + - - - - + +   1.5 uA (about 5 pF held by loop T: 3 uA over 25 ns moved it
*                                 about 10 mV, and VBP with it)
*   VBP  + - + - - + - +   15 uA  (40 uA held 100 ns moved it 70 mV, VBN with it)
*   TG   + - - + + - - +   0.7 uA (behind the 400 kohm filter, a triangle of about +-6 mV)
* dco_post fits the frequency to the three gate-side voltages and a drift.
.param tpush = {tmain1}
.param tseg = 25n
.param nseg = 8
.param tramp = 1n
.param ivbn = 1.5u
.param ivbp = 15u
.param itg = 0.7u
.param tstop = {tpush + nseg*tseg + tramp}
.csparam tpush = {tpush}
.csparam tseg = {tseg}
.csparam nseg = {nseg}
.csparam tstop = {tstop}

* supply through 1 ohm; Vsense carries the supply current
Vsup vsup 0 {vdd}
Rsup vsup vdd_s 1
Vsense vdd_s VDD 0
Vgnd VSS 0 0

* enable, 50 % point at 2 ns, through 1 kohm (dc values serve the small-signal runs):
* 1.95 ns [312], 100 ps edges [16]
Ven en_src 0 dc 0 pulse(0 {vdd} 1.95n 100p 100p 1 2)
Ren en_src EN 1k

* IBIAS 20 uA with 1 Mohm beside it, switched on with EN
Ibias VDD IBIAS dc 0 pulse(0 20u 1.95n 100p 100p 1 2)
Rbias VDD IBIAS 1meg

* NOM coarse and medium words, CC = 8 and CM = 16, through 1 kohm: 1 ns [160], 1.1 ns [176]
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

* reference clock, 32 MHz, first rising 50 % point at 8 ns, through 1 kohm into a clock
* buffer: 7.95 ns [1,272], 100 ps edges [16], high 15.55 ns [2,488], period [5,000];
* a breakpoint between grid points stops the run with a too-small step
Vclk clk_src 0 pulse(0 {vdd} {tclk} 100p 100p 15.55n {tper} {edge_main1 + 1})
Rclk clk_src clk_pad 1k
Xclkbuf clk_pad VSS VSS VDD VDD REFCLK sky130_fd_sc_hd__buf_2

* reset asserted at 0.5 ns (an edge the controller sees) and released at 4 ns,
* between EN and the first clock edge: 0.45 [72], 0.55 [88], 3.95 [632], 4.05 ns [648]
Vrst rst_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 3.95n 0 4.05n {vdd})
Rrst rst_src RST_N 1k

* output load: 20 fF of MIM and the divider's input gate on each side
XCLp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XCLn OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XGLp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGLn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut VDD VSS EN IBIAS CC0 CC1 CC2 CC3 CM0 CM1 CM2 CM3 CM4 CF0 CF1 CF2 CF3 CF4 CF5
+ OUTP OUTN gamlo_dco

* seed: a differential charge within 100 ps
Iseed xdut.tn xdut.tp pulse(0 {qseed/87.5p} {tseed} 12.5p 12.5p 75p 1)

* pushing currents into VBN, VBP and the tail gate, the patterns above
Ipvbn VSS xdut.vbn pwl(0 0 {tpush} 0
+ {tpush+tramp} {ivbn} {tpush+2*tseg} {ivbn} {tpush+2*tseg+tramp} {-ivbn}
+ {tpush+6*tseg} {-ivbn} {tpush+6*tseg+tramp} {ivbn}
+ {tpush+8*tseg} {ivbn} {tpush+8*tseg+tramp} 0)
Ipvbp VSS xdut.vbp pwl(0 0 {tpush} 0
+ {tpush+tramp} {ivbp} {tpush+tseg} {ivbp} {tpush+tseg+tramp} {-ivbp}
+ {tpush+2*tseg} {-ivbp} {tpush+2*tseg+tramp} {ivbp} {tpush+3*tseg} {ivbp}
+ {tpush+3*tseg+tramp} {-ivbp} {tpush+5*tseg} {-ivbp} {tpush+5*tseg+tramp} {ivbp}
+ {tpush+6*tseg} {ivbp} {tpush+6*tseg+tramp} {-ivbp} {tpush+7*tseg} {-ivbp}
+ {tpush+7*tseg+tramp} {ivbp} {tpush+8*tseg} {ivbp} {tpush+8*tseg+tramp} 0)
Iptg VSS xdut.xbias.tg pwl(0 0 {tpush} 0
+ {tpush+tramp} {itg} {tpush+tseg} {itg} {tpush+tseg+tramp} {-itg}
+ {tpush+3*tseg} {-itg} {tpush+3*tseg+tramp} {itg} {tpush+5*tseg} {itg}
+ {tpush+5*tseg+tramp} {-itg} {tpush+7*tseg} {-itg} {tpush+7*tseg+tramp} {itg}
+ {tpush+8*tseg} {itg} {tpush+8*tseg+tramp} 0)

* noise probes: each bias term where it enters the core, the mean of the two pair
* gates that it biases through their gate resistors (GN1/GN2 for VBN, GP1/GP2 for
* VBP); the tail gate TG has no resistor and is its own probe. Ideal, bench only: a
* behavioural source loads nothing and makes no noise
Bgnm gnm 0 V = 0.5*(v(xdut.xpairs.gn1) + v(xdut.xpairs.gn2))
Bgpm gpm 0 V = 0.5*(v(xdut.xpairs.gp1) + v(xdut.xpairs.gp2))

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

* the windows and the pushing steps for dco_post
echo "* windows of the dco bench, s (bench/dco.sp)" > dco_windows.dat
echo "t_en = 2e-9" >> dco_windows.dat
echo "t_seed = $&tseed" >> dco_windows.dat
echo "t_main0 = $&tmain0" >> dco_windows.dat
echo "t_main1 = $&tmain1" >> dco_windows.dat
echo "t_push = $&tpush" >> dco_windows.dat
echo "t_seg = $&tseg" >> dco_windows.dat
echo "n_seg = $&nseg" >> dco_windows.dat
echo "t_stop = $&tstop" >> dco_windows.dat

* the loaded tank at NOM, EN low, pairs off, CT held at VDD/2 (CF reads 0 here, the
* controller unclocked: 0.15 % of the tank capacitance); VDD read back from the probe's
* reference sets the code bits' dc value. Its .ac gives the seed's size: the resonance
* (imaginary part of the impedance through zero) and C = 1/(w^2 * 2 nH), the coil's
* differential inductance (two 0.625 nH halves, k = 0.6); the seed's current pulse
* (87.5 ps worth) is set to 0.4 mV * C. The same .ac and the tank's .noise go to dco_post
* for the phase-noise estimate, a .noise-based estimate: ngspice's devices are silent
* in the transient and it has no periodic noise.
* Every small-signal run comes before the transient, from an operating point solved
* afresh: after the transient the operating point started from the record's last state
* and, in the simulator's HSPICE mode, settled at ss_cold and ff_cold on a false solution
* (TP at 2.78 V, above VDD), where the probe read Rp 34 ohm against 246 ohm before the
* transient (ss_cold, commit 32900d5). .noise needs every vector saved; the
* transient saves only what dco_post reads. rusage after each analysis traces the cost
save all
op
echo "dco rusage: operating point"
rusage
let vdd_dc = 2 * v(ct_ref)
set vdd_dc = "$&vdd_dc"
alter Vone dc = $vdd_dc
alter Rct resistance = 1k
alter Rvbn resistance = 100
ac lin 481 1.6g 4.0g
echo "dco rusage: tank .ac, 481 points"
rusage
wrdata dco_tank_ac.dat v(xdut.tp, xdut.tn)
let zi = imag(v(xdut.tp) - v(xdut.tn))
meas ac fres_seed when zi=0 cross=1
let ctank_seed = 1 / ((2*pi*fres_seed)^2 * 2n)
let qseed_q = 0.4m * ctank_seed
let iseed_a = qseed_q / 87.5p
set iseed_v = "$&iseed_a"
echo "* seed sized on the probed tank (bench/dco.sp)" > dco_seed.dat
echo "ctank_seed_f = $&ctank_seed" >> dco_seed.dat
echo "qseed_c = $&qseed_q" >> dco_seed.dat
alter @Iseed[pulse] = [ 0 $iseed_v $&tseed 12.5p 12.5p 75p 1 ]
noise v(xdut.tp, xdut.tn) Iac lin 241 1.6g 4.0g
echo "dco rusage: tank .noise, 241 points"
rusage
setplot previous
wrdata dco_tank_noise.dat onoise_spectrum

* bias terms at 1 MHz: EN high, probe open. For each term the noise at the bias node
* and at the gate-side probe; the probe's run keeps each device's contribution
* (dco_noise_NODE.dat, every vector of the spectrum plot)
alter Rct resistance = 1e12
alter Rvbn resistance = 1e12
alter Ven dc = $vdd_dc
alter Ibias dc = 20u
echo "* bias term noise, V/rtHz, at f_hz: gate side and bias node" > dco_noise.dat
noise v(xdut.vbn) Iac lin 3 0.9meg 1.1meg
setplot previous
let vn = onoise_spectrum[1]
echo "vn_vbn_node = $&vn" >> dco_noise.dat
noise v(gnm) Iac lin 3 0.9meg 1.1meg 1
setplot previous
let vn = onoise_spectrum[1]
let fn = frequency[1]
echo "vn_vbn_gate = $&vn" >> dco_noise.dat
echo "f_vbn = $&fn" >> dco_noise.dat
wrdata dco_noise_vbn.dat all
noise v(xdut.vbp) Iac lin 3 0.9meg 1.1meg
setplot previous
let vn = onoise_spectrum[1]
echo "vn_vbp_node = $&vn" >> dco_noise.dat
noise v(gpm) Iac lin 3 0.9meg 1.1meg 1
setplot previous
let vn = onoise_spectrum[1]
let fn = frequency[1]
echo "vn_vbp_gate = $&vn" >> dco_noise.dat
echo "f_vbp = $&fn" >> dco_noise.dat
wrdata dco_noise_vbp.dat all
noise v(xdut.xbias.tg) Iac lin 3 0.9meg 1.1meg 1
setplot previous
let vn = onoise_spectrum[1]
let fn = frequency[1]
echo "vn_tg_node = $&vn" >> dco_noise.dat
echo "vn_tg_gate = $&vn" >> dco_noise.dat
echo "f_tg = $&fn" >> dco_noise.dat
wrdata dco_noise_tg.dat all
echo "dco rusage: five bias .noise runs, 3 points each"
rusage

* the probes' settings put back for the transient
alter Ven dc = 0
alter Ibias dc = 0
alter Vone dc = 0
delete all
save v(xdut.tp) v(xdut.tn) v(OUTP) v(OUTN) i(Vsense) v(gnm) v(gpm) v(xdut.xbias.tg) v(xdut.vbn) v(xdut.vbp) v(xdut.xbias.rel) v(CF0) v(CF1) v(CF2) v(CF3) v(CF4) v(CF5) v(VDD)

* transient: start-up, settled window, then the pushing steps with the clock stopped.
* The window sits after the tank CM's slow rise after the class-C transition: ending at
* 289 ns, the amplitude still rose 1.02 % over the 100 ns before (tt, mismatch sample
* 2, commit 177cc83), against the meter's 1 %
tran 6.25p $&tstop 0 6.25p
echo "dco rusage: transient"
rusage
rusage tranpoints accept rejected traniter
let vout = v(OUTP) - v(OUTN)
let code = (v(CF0) + 2*v(CF1) + 4*v(CF2) + 8*v(CF3) + 16*v(CF4) + 32*v(CF5)) / v(VDD)
let gate_vbn = v(gnm)
let gate_vbp = v(gpm)
let gate_tg = v(xdut.xbias.tg)
let node_vbn = v(xdut.vbn)
let node_vbp = v(xdut.vbp)
let rel = v(xdut.xbias.rel)
let vdd_t = v(VDD)
wrdata dco.dat v(xdut.tp) v(xdut.tn) vout i(Vsense) gate_vbn gate_vbp gate_tg code node_vbn node_vbp rel vdd_t
echo "dco rusage: record written"
rusage
.endc
.end
