GAMLO tune bench: lowest and highest code from EN, then the fine step up and back
.include $ROOT/netlist/gamlo_coil.spice
.include $ROOT/netlist/gamlo_dco.spice

* code ends: hi = 0 lowest code, hi = 1 highest code
.param hi = 0
.param bit = {hi*vdd}
.param cflip = {(1-hi)*vdd}

* seed: injected at a fixed time, tseed = 14 ns, 12 ns after EN's 50 % point (2 ns),
* the same at every corner and code. Its charge is 0.4 mV times the tank capacitance
* that the .ac probe below finds at the code; the control part sets qseed by alterparam
* before each transient (the value here stands only until then). 0.4 mV, not 1 mV: the
* probe takes the tank with EN low, the pairs off, and the core already has gain when
* the seed lands, so the record shows more over the meter's 0.5 ns: 0.75 mV showed as
* 0.96 mV at tt and about 1.3 mV at ff_cold (growth tau 0.6 ns there), 0.5 mV about
* 1.0 mV at ff_cold on the extracted blocks; tune_post prints the seed that the record
* shows (seed_mv). tseed is also written out as t_seed_ns below.
.param tseed = 14n
.param qseed = 1.9f
* seed scale: 1 for the seed, 0.5 for the seed check (make seedcheck)
.param seedscale = 1

* fine step up and back: CF4 flips at 450 ns and back at 500 ns, 100 ps edges
* (CF 0 -> 16 -> 0 at the lowest code, 63 -> 47 -> 63 at the highest); the record
* ends at 550 ns. tune_post takes f and the final amplitude over 400-450 ns, and the
* step from f over 405-450, 455-500 and 505-550 ns (5 ns left to settle after each flip).
* The final window starts about 175 ns after the tail filter's release at tt.
.param tflip = 450n
.param tback = 500n

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* enable, 50 % point at 2 ns, through 1 kohm (dc 0: the .ac probe runs with EN low)
Ven en_src 0 dc 0 pulse(0 {vdd} 1.95n 100p 100p 1 2)
Ren en_src EN 1k

* IBIAS 20 uA with 1 Mohm beside it, switched on with EN
Ibias VDD IBIAS dc 0 pulse(0 20u 1.95n 100p 100p 1 2)
Rbias VDD IBIAS 1meg

* static code bits through 1 kohm with 100 ps edges (dc value: the code, for the probe)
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
Rcf5 bit_src CF5 1k
Vcf4 cf4_src 0 dc {bit} pwl(0 0 1n 0 1.1n {bit} {tflip} {bit} {tflip+100p} {cflip}
+ {tback} {cflip} {tback+100p} {bit})
Rcf4 cf4_src CF4 1k

* output load: 20 fF of MIM and the divider's input gate on each side
XCLp OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XCLn OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XGLp 0 OUTP 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGLn 0 OUTN 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut VDD 0 EN IBIAS CC0 CC1 CC2 CC3 CM0 CM1 CM2 CM3 CM4 CF0 CF1 CF2 CF3 CF4 CF5
+ OUTP OUTN gamlo_dco

* seed: a differential charge within 100 ps (10 ps edges, 80 ps flat: 90 ps worth),
* edges on the 2 ps grid
Iseed xdut.tn xdut.tp pulse(0 {seedscale*qseed/90p} {tseed} 10p 10p 80p 1)

* tank probe for the .ac only: 1 A ac between TP and TN (0 in the transient), CT held
* at VDD/2 through rct (1 kohm in the probe; 1e12 ohm, open, in the transient)
.param rct = 1e12
Iac xdut.tp xdut.tn dc 0 ac 1
Vct ct_ref 0 {vdd/2}
Rct ct_ref xdut.ct {rct}

* gm/ID of the tail device at its operating point, for the filter residual. The tail
* MT (nfet_01v8 W=640 nf=64 L=0.5 in the bias) is copied as a sense device XMS, set
* after each transient to the record's mean TAIL (drain) and TG (gate) over the final
* window, 400-450 ns, and solved at TG - 5 mV, TG and TG + 5 mV:
* gm/ID = ln(I(TG + 5 mV) / I(TG - 5 mV)) / 10 mV. One device seen at two gate
* voltages: its own mismatch draw (under the mismatch samples) shifts both points
* alike and leaves the slope, where a difference of two sense devices would read their
* mismatch. Its Vth draw, about 0.3 mV on 320 um^2, moves gm/ID by well under 1 %.
* The 2f ripple on TAIL is averaged out: the figure is at the mean operating point.
Vms_g ms_g 0 dc 0.6
Vms_d ms_d 0 dc 0.25
XMS ms_d ms_g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=640 nf=64 ad=92.8 as=94.0 pd=691 ps=701

.save v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.tail) v(VDD) v(vsup)
+ v(xdut.xbias.tg) v(xdut.xbias.tgr) v(xdut.vbn) v(xdut.xbias.vtref) v(xdut.xpairs.gp1) i(Vms_d)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each code: the .ac probe of the loaded tank with EN low, its resonance (imaginary
* part of the impedance through zero), C = 1/(w^2 * 2 nH), the coil's differential
* inductance (two 0.625 nH halves, k = 0.6, netlist/gamlo_coil.spice); then the seed
* charge 0.4 mV * C by alterparam, the transient, and the operating figures at the seed
* (14 ns) and over the final window (400-450 ns) into tune_CODE_op.dat for tune_post

* lowest code
alterparam rct = 1k
reset
ac lin 481 1.6g 4.0g
let zi = imag(v(xdut.tp) - v(xdut.tn))
meas ac fres_lo when zi=0 cross=1
let ctank_lo = 1 / ((2*pi*fres_lo)^2 * 2n)
let q_lo = 0.4m * ctank_lo
set qv = "$&q_lo"
set cv = "$&ctank_lo"
set fv = "$&fres_lo"
alterparam qseed = $qv
alterparam rct = 1e12
reset
tran 2p 550n 0 2p
wrdata tune_lo.dat v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.tail)
let vsg = v(VDD) - v(xdut.xpairs.gp1)
let vfilt = v(xdut.xbias.tgr) - v(xdut.xbias.tg)
meas tran m_vdd_lo avg v(vsup) from=0 to=1n
meas tran m_tg_lo find v(xdut.xbias.tg) at=14n
meas tran m_vbn_lo find v(xdut.vbn) at=14n
meas tran m_vtref_lo find v(xdut.xbias.vtref) at=14n
meas tran m_vsg_lo find vsg at=14n
meas tran m_filt_lo avg vfilt from=400n to=450n
meas tran m_tgf_lo avg v(xdut.xbias.tg) from=400n to=450n
meas tran m_tailf_lo avg v(xdut.tail) from=400n to=450n
echo "* tune lowest code: operating figures (bench/tune.sp)" > tune_lo_op.dat
echo "vdd_v = $&m_vdd_lo" >> tune_lo_op.dat
echo "t_seed_ns = 14" >> tune_lo_op.dat
echo "fres_hz = $fv" >> tune_lo_op.dat
echo "ctank_f = $cv" >> tune_lo_op.dat
echo "qseed_c = $qv" >> tune_lo_op.dat
echo "tg_seed_v = $&m_tg_lo" >> tune_lo_op.dat
echo "vbn_seed_v = $&m_vbn_lo" >> tune_lo_op.dat
echo "vtref_seed_v = $&m_vtref_lo" >> tune_lo_op.dat
echo "vsg_seed_v = $&m_vsg_lo" >> tune_lo_op.dat
echo "filter_v = $&m_filt_lo" >> tune_lo_op.dat
echo "tg_final_v = $&m_tgf_lo" >> tune_lo_op.dat
echo "tail_final_v = $&m_tailf_lo" >> tune_lo_op.dat
let g1 = m_tgf_lo - 5m
let g2 = m_tgf_lo + 5m
set g1v = "$&g1"
set g2v = "$&g2"
set tailv = "$&m_tailf_lo"
alter Vms_d dc = $tailv
dc Vms_g $g1v $g2v 5m
let gmid = ln(abs(i(Vms_d)[2]) / abs(i(Vms_d)[0])) / 10m
let idt = abs(i(Vms_d)[1])
echo "gmid_tail_per_v = $&gmid" >> tune_lo_op.dat
echo "id_tail_a = $&idt" >> tune_lo_op.dat

* highest code
alterparam hi = 1
alterparam rct = 1k
reset
ac lin 481 1.6g 4.0g
let zi = imag(v(xdut.tp) - v(xdut.tn))
meas ac fres_hi when zi=0 cross=1
let ctank_hi = 1 / ((2*pi*fres_hi)^2 * 2n)
let q_hi = 0.4m * ctank_hi
set qv = "$&q_hi"
set cv = "$&ctank_hi"
set fv = "$&fres_hi"
alterparam qseed = $qv
alterparam rct = 1e12
reset
tran 2p 550n 0 2p
wrdata tune_hi.dat v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.tail)
let vsg = v(VDD) - v(xdut.xpairs.gp1)
let vfilt = v(xdut.xbias.tgr) - v(xdut.xbias.tg)
meas tran m_vdd_hi avg v(vsup) from=0 to=1n
meas tran m_tg_hi find v(xdut.xbias.tg) at=14n
meas tran m_vbn_hi find v(xdut.vbn) at=14n
meas tran m_vtref_hi find v(xdut.xbias.vtref) at=14n
meas tran m_vsg_hi find vsg at=14n
meas tran m_filt_hi avg vfilt from=400n to=450n
meas tran m_tgf_hi avg v(xdut.xbias.tg) from=400n to=450n
meas tran m_tailf_hi avg v(xdut.tail) from=400n to=450n
echo "* tune highest code: operating figures (bench/tune.sp)" > tune_hi_op.dat
echo "vdd_v = $&m_vdd_hi" >> tune_hi_op.dat
echo "t_seed_ns = 14" >> tune_hi_op.dat
echo "fres_hz = $fv" >> tune_hi_op.dat
echo "ctank_f = $cv" >> tune_hi_op.dat
echo "qseed_c = $qv" >> tune_hi_op.dat
echo "tg_seed_v = $&m_tg_hi" >> tune_hi_op.dat
echo "vbn_seed_v = $&m_vbn_hi" >> tune_hi_op.dat
echo "vtref_seed_v = $&m_vtref_hi" >> tune_hi_op.dat
echo "vsg_seed_v = $&m_vsg_hi" >> tune_hi_op.dat
echo "filter_v = $&m_filt_hi" >> tune_hi_op.dat
echo "tg_final_v = $&m_tgf_hi" >> tune_hi_op.dat
echo "tail_final_v = $&m_tailf_hi" >> tune_hi_op.dat
let g1 = m_tgf_hi - 5m
let g2 = m_tgf_hi + 5m
set g1v = "$&g1"
set g2v = "$&g2"
set tailv = "$&m_tailf_hi"
alter Vms_d dc = $tailv
dc Vms_g $g1v $g2v 5m
let gmid = ln(abs(i(Vms_d)[2]) / abs(i(Vms_d)[0])) / 10m
let idt = abs(i(Vms_d)[1])
echo "gmid_tail_per_v = $&gmid" >> tune_hi_op.dat
echo "id_tail_a = $&idt" >> tune_hi_op.dat
.endc
.end
