GAMLO bias network alone: settling of the tail current after EN
* The bias network (cell gamlo_bias) drives a stand-in for the core at DC: the pairs'
* four devices as in netlist/gamlo_pairs.spice (nfets W=96 nf=24 from CT into TAIL, pfets
* W=96 nf=24 from VDD into CT), gates fed from VBN and VBP through the pairs' 1.5 um gate
* resistors and loaded by the pairs' 24 um coupling MIMs to CT, and the damping switch on
* DAMP across CT. The tank is not modelled: its two ends are one node, CT, held at VDD/2 by
* a 50 ohm / 50 ohm divider (25 ohm). Stiff on purpose: this bench has no tank CM, and with
* a 1 kohm / 1 kohm divider the stand-in's pfet/nfet imbalance dragged CT to 0.43 V after the
* clamp's release, the pair nfets and MT into triode, and the row would have timed the
* stand-in's CT instead of the bias (tt schematic, an early plain-ngspice run: 29 ns
* against 8.1 ns with this divider).
* Supply through 1 ohm; EN through 1 kohm with 100 ps edges, 50 % point at 2 ns; IBIAS
* 20 uA with 1 Mohm beside it, switched on with EN (the worst case); NBUF loaded by a
* 4 um x 0.5 um nfet (the buffer's mirror).
* Prints, from EN's 50 % point:
*   t_settle_ns  last time the tail current (through the stand-in nfets) is outside 2 %
*                of its final value (mean over 400-440 ns, well after the filter's
*                release, about 225 ns at tt on the schematic)
*   t_vtref_ns   last time TAIL is more than 10 mV from VTREF before 200 ns
*   itail_ma     the final tail current; itail12_pct its error at 12 ns after EN

Vsup vsup 0 {vdd}
Rsup vsup VDD 1

Ven en_src 0 dc 0 pulse(0 {vdd} 1.95n 100p 100p 1 2)
Ren en_src EN 1k
Ibias VDD IBIAS dc 0 pulse(0 20u 1.95n 100p 100p 1 2)
Rbias VDD IBIAS 1meg

Xdut IBIAS EN CT TAIL VBN VBP NBUF DAMP VDD 0 gamlo_bias

* stand-in core (the pairs at DC, tank ends joined at CT)
Vit TAILC TAIL 0
XMN1 CT GN1 TAILC 0 sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24 ad=13.92 as=14.5 pd=109.9 ps=114.5
XMN2 CT GN2 TAILC 0 sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24 ad=13.92 as=14.5 pd=109.9 ps=114.5
XMP1 CT GP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=96 nf=24 ad=13.92 as=14.5 pd=109.9 ps=114.5
XMP2 CT GP2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=96 nf=24 ad=13.92 as=14.5 pd=109.9 ps=114.5
XRN1 VBN GN1 0 sky130_fd_pr__res_high_po W=0.35 L=1.5
XRN2 VBN GN2 0 sky130_fd_pr__res_high_po W=0.35 L=1.5
XRP1 VBP GP1 0 sky130_fd_pr__res_high_po W=0.35 L=1.5
XRP2 VBP GP2 0 sky130_fd_pr__res_high_po W=0.35 L=1.5
XCN1 CT GN1 sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCN2 CT GN2 sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCP1 CT GP1 sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCP2 CT GP2 sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XDMP CT DAMP CT 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=30 ad=17.4 as=18.56 pd=149.4 ps=153.6
Rct1 VDD CT 50
Rct2 CT 0 50
XLB VDD NBUF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(Vit) v(TAIL) v(xdut.vtref) v(EN)
* Gear integration: under the default trapezoidal rule the current through Vit rang
* from step to step (+0.7 % and +2.0 % on alternate points at ff_cold on the drawn bias,
* 10-50 ns), which moved the settling time by 40 ns
option method=gear
tran 20p 450n 0 50p
let it = 1e3*i(Vit)
meas tran itail_ma avg it from=400n to=440n
let dev = abs(it/itail_ma - 1)
let k = length(time) - 1
while k > 0
  if dev[k] > 0.02
    break
  end
  let k = k - 1
end
let t_settle_ns = 1e9*(time[k] - 2n)
let verr = abs(v(TAIL) - v(xdut.vtref))
let k = length(time) - 1
while time[k] > 200n
  let k = k - 1
end
while k > 0
  if verr[k] > 0.01
    break
  end
  let k = k - 1
end
let t_vtref_ns = 1e9*(time[k] - 2n)
meas tran it12 find it at=14n
let itail12_pct = 100*(it12/itail_ma - 1)
print t_settle_ns t_vtref_ns itail_ma itail12_pct
.endc
.end
