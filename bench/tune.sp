GAMLO tune bench: lowest and highest code from EN, then a 16-code fine step
.include $ROOT/netlist/gamlo_coil.spice
.include $ROOT/netlist/gamlo_dco.spice

* code ends: hi = 0 lowest code, hi = 1 highest code
.param hi = 0
.param bit = {hi*vdd}
.param cflip = {(1-hi)*vdd}
* tank capacitance from the tt frequencies, 1/(w^2 2 nH): 2.70 pF lowest, 1.62 pF highest
.param ctank = {2.70p - hi*1.08p}
* seed scale: 1 for the 1 mV seed, 0.5 for the seed check
.param seedscale = 1

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* enable, 50 % point at 2 ns, through 1 kohm
Ven en_src 0 pulse(0 {vdd} 1.95n 100p 100p 1 2)
Ren en_src EN 1k

* IBIAS 20 uA with 1 Mohm beside it, switched on with EN
Ibias VDD IBIAS pulse(0 20u 1.95n 100p 100p 1 2)
Rbias VDD IBIAS 1meg

* static code bits through 1 kohm with 100 ps edges
Vbit bit_src 0 pwl(0 0 1n 0 1.1n {bit})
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
* CF4 steps at 350 ns: CF 0 -> 16 at the lowest code, 63 -> 47 at the highest
Vcf4 cf4_src 0 pwl(0 0 1n 0 1.1n {bit} 350n {bit} 350.1n {cflip})
Rcf4 cf4_src CF4 1k

* output load: 20 fF of MIM and the divider's input gate on each side
XCLp OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XCLn OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XGLp 0 OUTP 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGLn 0 OUTN 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut VDD 0 EN IBIAS CC0 CC1 CC2 CC3 CM0 CM1 CM2 CM3 CM4 CF0 CF1 CF2 CF3 CF4 CF5
+ OUTP OUTN gamlo_dco

* seed: a differential charge of C_tank x 1 mV within 100 ps of EN
Iseed xdut.tn xdut.tp pulse(0 {seedscale*ctank*1m/90p} 2n 10p 10p 80p 1)

.save v(xdut.tp) v(xdut.tn) v(xdut.tail)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* lowest code
tran 2p 450n 0 2p
wrdata tune_lo.dat v(xdut.tp) v(xdut.tn) v(xdut.tail)
meas tran tail_lo_v avg v(xdut.tail) from=300n to=350n

* highest code
alterparam hi = 1
reset
tran 2p 450n 0 2p
wrdata tune_hi.dat v(xdut.tp) v(xdut.tn) v(xdut.tail)
meas tran tail_hi_v avg v(xdut.tail) from=300n to=350n
.endc
.end
