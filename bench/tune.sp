GAMLO tune bench: lowest and highest code from EN, then the fine step up and back
.include $ROOT/netlist/gamlo_coil.spice
.include $ROOT/netlist/gamlo_dco.spice

* code ends: hi = 0 lowest code, hi = 1 highest code
.param hi = 0
.param bit = {hi*vdd}
.param cflip = {(1-hi)*vdd}

* Every source edge sits on the transient's 6.25 ps grid; each time below is a whole
* number of steps, given in brackets.

* seed: injected at a fixed time, tseed = 15.5 ns [2,480], 13.5 ns after EN's 50 % point
* (2 ns), the same at every corner and code. Its charge is 0.4 mV times the tank
* capacitance that the .ac probe below finds at the code; the control part sets qseed by
* alterparam before each transient (the value here stands only until then). 0.4 mV, not
* 1 mV: the probe takes the tank with EN low, the pairs off, and the core already has
* gain when the seed lands, so the record shows more over the meter's 0.5 ns: 0.75 mV
* showed as 0.96 mV at tt and about 1.3 mV at ff_cold (growth tau 0.6 ns there), 0.5 mV
* about 1.0 mV at ff_cold on the extracted blocks; tune_post prints the seed that the
* record shows (seed_mv).
.param tseed = 15.5n
.param qseed = 1.9f
.csparam tseed = {tseed}
* seed scale: 1 for the seed, 0.5 for the seed check (make seedcheck)
.param seedscale = 1

* Windows, in one place: the control part writes them into tune_CODE_op.dat for
* tune_post. The settled window ends at tsettle = 400 ns [64,000] and spans
* twin = 50 ns: f, the final amplitude (its drift against the 100 ns before), the tank
* CM, the filter residual and the tail's gm/ID are taken there. The fine step: CF4
* flips at tflip = 400 ns and back at tback = 435 ns [69,600], 100 ps edges [16]
* (CF 0 -> 16 -> 0 at the lowest code, 63 -> 47 -> 63 at the highest); the record
* ends at tstop = 470 ns [75,200], and the step is taken from f over 370-400, 405-435
* and 440-470 ns (tgap = 5 ns left to settle after each flip; 30 ns is about 65 cycles
* at the lowest frequency, and the step's formula cancels a linear drift). The release guard:
* tune_post refuses a window that starts less than 50 ns after REL's rising 50 %
* point (--rel-guard-ns in signoff/gamlo.toml); REL rises 216-243 ns after EN over the
* corners and samples, so the final window starts 105-132 ns after it. The drift's
* 100 ns before it may hold REL: the release moves the amplitude by about 0.3 %
* (tune over the corners, CI on commit d4568be), under the 1 % the drift may read.
.param tsettle = 400n
.param twin = 50n
.param tflip = 400n
.param tback = 435n
.param tstop = 470n
.param tgap = 5n
.csparam tsettle = {tsettle}
.csparam twin = {twin}
.csparam tflip = {tflip}
.csparam tback = {tback}
.csparam tstop = {tstop}
.csparam tgap = {tgap}

* the kit's mismatch switch (1 in a mismatch sample), read back by the control part:
* the ss_hot samples (1.71 V, 85 C) feed amp_mc alone, which reads the lowest code's
* settled window, so there the highest code is not simulated and the record ends at
* tsettle (tune_plan.dat says which codes ran)
Vmc mc_probe 0 0
Rmc mc_probe 0 {1 + MC_MM_SWITCH}

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* enable, 50 % point at 2 ns, through 1 kohm (dc 0: the .ac probe runs with EN low):
* 1.95 ns [312], 100 ps edges [16]
Ven en_src 0 dc 0 pulse(0 {vdd} 1.95n 100p 100p 1 2)
Ren en_src EN 1k

* IBIAS 20 uA with 1 Mohm beside it, switched on with EN
Ibias VDD IBIAS dc 0 pulse(0 20u 1.95n 100p 100p 1 2)
Rbias VDD IBIAS 1meg

* static code bits through 1 kohm with 100 ps edges (dc value: the code, for the probe):
* 1 ns [160], 1.1 ns [176]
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

* seed: a differential charge within 100 ps: edges 12.5 ps [2], flat 75 ps [12],
* 87.5 ps worth
Iseed xdut.tn xdut.tp pulse(0 {seedscale*qseed/87.5p} {tseed} 12.5p 12.5p 75p 1)

* tank probe for the .ac only: 1 A ac between TP and TN (0 in the transient), CT held
* at VDD/2 through rct (1 kohm in the probe; 1e12 ohm, open, in the transient)
.param rct = 1e12
Iac xdut.tp xdut.tn dc 0 ac 1
Vct ct_ref 0 {vdd/2}
Rct ct_ref xdut.ct {rct}

* gm/ID of the tail device at its operating point, for the filter residual. The tail
* MT (nfet_01v8 W=640 nf=64 L=0.5 in the bias) is copied as a sense device XMS, set
* after each transient to the record's mean TAIL (drain) and TG (gate) over the final
* window (350-400 ns), and solved at TG - 5 mV, TG and TG + 5 mV:
* gm/ID = ln(I(TG + 5 mV) / I(TG - 5 mV)) / 10 mV. One device seen at two gate
* voltages: its own mismatch draw (under the mismatch samples) shifts both points
* alike and leaves the slope, where a difference of two sense devices would read their
* mismatch. Its Vth draw, about 0.3 mV on 320 um^2, moves gm/ID by well under 1 %.
* The 2f ripple on TAIL is averaged out: the figure is at the mean operating point.
Vms_g ms_g 0 dc 0.6
Vms_d ms_d 0 dc 0.25
XMS ms_d ms_g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=640 nf=64 ad=92.8 as=94.0 pd=691 ps=701

.save v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.tail) v(VDD) v(vsup) v(xdut.xbias.rel)
+ v(xdut.xbias.tg) v(xdut.xbias.tgr) v(xdut.vbn) v(xdut.xbias.vtref) v(xdut.xpairs.gp1) i(Vms_d)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each code: the .ac probe of the loaded tank with EN low, its resonance (imaginary
* part of the impedance through zero), C = 1/(w^2 * 2 nH), the coil's differential
* inductance (two 0.625 nH halves, k = 0.6, netlist/gamlo_coil.spice); then the seed
* charge 0.4 mV * C by alterparam, the transient, and the operating figures at the seed
* and over the final window into tune_CODE_op.dat for tune_post, with the windows.
* rusage after each analysis traces the cost
let tw0 = tsettle - twin
let tseed_ns = tseed * 1e9
let tsettle_ns = tsettle * 1e9
let twin_ns = twin * 1e9
let tflip_ns = tflip * 1e9
let tback_ns = tback * 1e9
let tstop_ns = tstop * 1e9
let tgap_ns = tgap * 1e9

* which codes run: both, but the lowest alone in a mismatch sample at 1.71 V and 85 C
op
let mc_on = @Rmc[resistance] - 1
let vdd_b = @Vsup[dc]
let temp_b = $temp
let codes = 2
if ( mc_on > 0.5 )
  if ( abs(vdd_b - 1.71) < 1m )
    if ( abs(temp_b - 85) < 0.01 )
      let codes = 1
    end
  end
end
echo "* codes simulated: 2 both ends, 1 the lowest alone (bench/tune.sp)" > tune_plan.dat
echo "codes = $&codes" >> tune_plan.dat
set ncodes = "$&codes"
echo "mismatch = $&mc_on" >> tune_plan.dat
echo "vdd_v = $&vdd_b" >> tune_plan.dat
echo "temp_c = $&temp_b" >> tune_plan.dat
* the lowest code alone (amp_mc reads the settled window only) ends at tsettle: the
* fine step is not simulated there
set tstop_run = "$&tstop"
set tend_ns_run = "$&tstop_ns"
if ( codes < 1.5 )
  set tstop_run = "$&tsettle"
  set tend_ns_run = "$&tsettle_ns"
end

* lowest code
alterparam rct = 1k
reset
ac lin 481 1.6g 4.0g
echo "tune rusage: lowest code, tank .ac, 481 points"
rusage time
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
tran 6.25p $tstop_run 0 6.25p
echo "tune rusage: lowest code, transient"
rusage
rusage tranpoints accept rejected traniter
let rel = v(xdut.xbias.rel)
let vdd_t = v(VDD)
wrdata tune_lo.dat v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.tail) rel vdd_t
let vsg = v(VDD) - v(xdut.xpairs.gp1)
let vfilt = v(xdut.xbias.tgr) - v(xdut.xbias.tg)
meas tran m_vdd_lo avg v(vsup) from=0 to=1n
meas tran m_tg_lo find v(xdut.xbias.tg) at=$&tseed
meas tran m_vbn_lo find v(xdut.vbn) at=$&tseed
meas tran m_vtref_lo find v(xdut.xbias.vtref) at=$&tseed
meas tran m_vsg_lo find vsg at=$&tseed
meas tran m_filt_lo avg vfilt from=$&tw0 to=$&tsettle
meas tran m_tgf_lo avg v(xdut.xbias.tg) from=$&tw0 to=$&tsettle
meas tran m_tailf_lo avg v(xdut.tail) from=$&tw0 to=$&tsettle
echo "* tune lowest code: operating figures and windows (bench/tune.sp)" > tune_lo_op.dat
echo "vdd_v = $&m_vdd_lo" >> tune_lo_op.dat
echo "t_seed_ns = $&tseed_ns" >> tune_lo_op.dat
echo "t_settle_ns = $&tsettle_ns" >> tune_lo_op.dat
echo "t_window_ns = $&twin_ns" >> tune_lo_op.dat
echo "t_flip_ns = $&tflip_ns" >> tune_lo_op.dat
echo "t_back_ns = $&tback_ns" >> tune_lo_op.dat
echo "t_end_ns = $tend_ns_run" >> tune_lo_op.dat
echo "gap_ns = $&tgap_ns" >> tune_lo_op.dat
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

if ( $ncodes > 1.5 )
alterparam hi = 1
* highest code
alterparam rct = 1k
reset
ac lin 481 1.6g 4.0g
echo "tune rusage: highest code, tank .ac, 481 points"
rusage time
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
tran 6.25p $tstop_run 0 6.25p
echo "tune rusage: highest code, transient"
rusage
rusage tranpoints accept rejected traniter
let rel = v(xdut.xbias.rel)
let vdd_t = v(VDD)
wrdata tune_hi.dat v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.tail) rel vdd_t
let vsg = v(VDD) - v(xdut.xpairs.gp1)
let vfilt = v(xdut.xbias.tgr) - v(xdut.xbias.tg)
meas tran m_vdd_hi avg v(vsup) from=0 to=1n
meas tran m_tg_hi find v(xdut.xbias.tg) at=$&tseed
meas tran m_vbn_hi find v(xdut.vbn) at=$&tseed
meas tran m_vtref_hi find v(xdut.xbias.vtref) at=$&tseed
meas tran m_vsg_hi find vsg at=$&tseed
meas tran m_filt_hi avg vfilt from=$&tw0 to=$&tsettle
meas tran m_tgf_hi avg v(xdut.xbias.tg) from=$&tw0 to=$&tsettle
meas tran m_tailf_hi avg v(xdut.tail) from=$&tw0 to=$&tsettle
echo "* tune highest code: operating figures and windows (bench/tune.sp)" > tune_hi_op.dat
echo "vdd_v = $&m_vdd_hi" >> tune_hi_op.dat
echo "t_seed_ns = $&tseed_ns" >> tune_hi_op.dat
echo "t_settle_ns = $&tsettle_ns" >> tune_hi_op.dat
echo "t_window_ns = $&twin_ns" >> tune_hi_op.dat
echo "t_flip_ns = $&tflip_ns" >> tune_hi_op.dat
echo "t_back_ns = $&tback_ns" >> tune_hi_op.dat
echo "t_end_ns = $tend_ns_run" >> tune_hi_op.dat
echo "gap_ns = $&tgap_ns" >> tune_hi_op.dat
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
end
.endc
.end
