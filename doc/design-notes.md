# Design notes

Each note is one design failure met on GAMLO: what failed, its cause, the fix, and the run that
showed it. A limit still missed lists its attempts. Figures are from the schematic (kit devices with
junction areas and estimated wire loads) unless a note says extracted. Every phase-noise figure is a
.noise-based estimate. The earlier, longer record of each failure is in the repository's history.

## Range and tank

**Tuning range misplaced.** The first circuit ran 2.329–3.112 GHz at tt, so the lowest code could
not reach 2.36 GHz at ff_cold: the tank lacked about 0.34 pF of fixed capacitance. Fix: a larger
fixed MIM and coarse unit (8.4 µm). Three 130 ns scratch transients at tt then read 2.164, 2.442 and
2.796 GHz at the lowest, NOM and highest codes.

**Drawn wiring narrows the range.** On the extracted pairs and coarse bank f_hi fell 4.6–5.0 % and
f_lo 2.2–2.4 % at the 24.2 µm fixed MIM (tune at tt and ss_cold, commit f690cb4): the drawn blocks
add 0.13 pF across the tank at the lowest code and 0.18 pF at the highest, most of it the coarse
bank's off-state coupling (237 against 125 fF at code 15). Fix: the fixed MIM re-sized from a
small-signal scratch deck scaled by each corner's large-signal ratio (22.7 µm, then 22.4 µm on
commit 951eb9f, NOM 15.0 MHz low on commit dda6a94).

**Start margin at ss_hot (open, three attempts).** The start bench reads 1.84 at ss_hot on the
schematic (CI on commit 0e462d0; limit 2) and 1.82 on the extracted pairs and coarse bank. The coil
alone is 4.8 of the 6.4 mS loss there. Attempts: pairs W = 96 µm, 1.15 pF couplings, 1.5 kΩ gate
resistors and a 3.2 mA tail (1.72 to 1.84); a sweep to 192 µm and 3.6 mA (1.92, with 0.19 pF more
tank capacitance than f_hi's margin at ss_cold allows); the drawn wiring costs a further 5–6 %.

**Start bench needs no device parameters.** bench/start.sp read @m...[gm], which the extracted
netlist does not have. It now drives each pair gate by an .ac current with the drains held, and
reads the current returned: 2.119 against 2.071 on the schematic at tt (commit b88b296), because
the terminal gm (which the tank sees) is 1.5–3 % under the intrinsic one.

## Start state

**The seed died before the core had gain.** With VBN and VBP shorted to CT for the start window the
tail sat in triode (TAIL near 0.05 V) for 15–40 ns and the 1 mV seed decayed to 0.2 µV (tt, commit
d1c509b); `make seedcheck` moved t90 by 0.37 ns against the 3.93 ns a start from the seed predicts,
and at ss_cold by 0.0001 ns against 4.33 ns (commit 56cb92c). Fix: the revised start state (presets
of VBN and VBP to their own start values, a 9× boost of the tail-gate source during the preset, a CT
clamp, a damping switch), with the seed 12 ns after EN's 50 % point.

**A residue of EN's transient outgrew the seed at ff_cold.** With gain from 5 ns and 0.6 ns growth τ
the start transient reached 100 mV before the seed. Fix: a damping switch across TP/TN, driven by
DAMP from the bias network.

**VBN dragged down by the falling tank CM.** The tank sleeps near VDD, and its fall at EN drained
about 1 pC from VBN through the couplings, leaving TAIL at 0.1 V at the seed. Fix: the CT clamp to
VDD/2 for the preset, loop T held off during it, and a wider supply switch for the VBN generator.

**TGR pulled low at the preset's end.** The boost's sink switch opened after its source switch and
800 µA pulled TGR 30 mV low. Fix: the sink opens on PS, one inverter earlier.

**The tank rang before the seed (attempts 1–4).** Between the end of the damping and the seed the
core has gain while the bias and the tank CM still move, and any asymmetry turns that CM motion into
a differential kick that grows: 0.19 mV at tt's highest code, 1.3 mV at ff_cold and 1.4–13 mV under
the mismatch samples (commit 94513a2). Attempts: the damping switch alone; a TN dummy for the fine
bank's bit 0; the damping switch in mirrored halves. Fix (attempt 4): the preset and damping pulses
end when a mirror current into a MOS capacitor crosses an inverter's threshold (10.5–11.5 ns over
the corners, no resistor in the timing), a 120 µm low-Vt damping switch, and a weak DAMP pull-down so
that the switch keeps both sides equal while its channel empties. Scratch start-window decks then
read at most 0.025 mV before the seed over the corners and samples.

**The seed swallowed at ss_cold.** Under signoff's HSPICE mode the damping ended 0.7–0.9 ns later
than in plain decks, and with CT near 0.5 V the low-Vt switch conducted past the seed (0.12 mV seen
for 0.5 mV injected). Fix: the DAMP pull-down at W = 0.7 µm; the seed then shows 0.29–0.40 mV there.
The seed was cut to 0.4 mV on the probed tank, because with gain at the seed's time the record shows
it grown (0.99 mV shown for 0.5 mV at ff_cold, scratch).

**The seed swallowed on the drawn bias.** With the drawn bias network (merged extraction) the tune
run at tt refused the highest code's seed: 0.063 mV seen for 0.4 mV injected (scratch run on
commit d8c4fe2 with gamlo.toml's layout keys). DAMP fell through 1.5 V at 15.15 ns against
13.26 ns on the schematic, 1.9 ns later: the preset and damping ramps charge 9–10 % slower (the
ramp mirror gives 162 against 174 µA, PD 15 mV higher, and the ramp node has 2.2 % more
capacitance), they start 0.7 ns later (the minimum-size enable inverter drives ENB's 64 fF of
wiring) and the inverter chains after them add 0.5 ns. With the seed 14 ns after EN's 50 % point
(16 ns in the benches, within the specification's 15 ns) it again came about 0.3 ns after DAMP
passes 1.2 V, and tune at tt read the seed as injected (commit 68f5028). The bias network runs
from its schematic in gamlo.toml for now (the drawn bias network in the whole circuit, below),
so the seed is back at 12 ns; the drawn network needs either that later seed or its ramps
trimmed.

**A static offset is not ringing.** Under mismatch the pairs' imbalance leaves 0.02–0.16 mV of DC
across the tank, which the meter first took as ringing before the seed. The meter now takes half the
peak-to-peak (tests/test_post.py has the offset alone and the offset over a growing ring).

## Bias loops and filters

**Tail filter did not settle.** The amplitude kept falling 2.4 % per 100 ns at 250 ns (tt): the
filter closed at 32 ns with TAIL near 0.06 V, and when loop T lifted TAIL the tail device saturated
with its gate isolated, whose charge moved TG 42 mV, about 40 % extra current. Fix: the bypass is
released only once TAIL has reached VTREF, the filter has its own capacitor and a half-size dummy
switch.

**Filter residual after the release.** After the release TAIL still moves as the loops settle, and
MT's Cgd (about 1/15 of the tail gate) carries it to the isolated TG: 0.58–0.68 % at tt with a
155 ns release. Fix then: a release near 225 ns from a second RC delay and a later final window.

**Residual on the extracted core: solver error at reltol 1e-4.** amp_mc at ss_hot was refused on the
extracted pairs and coarse bank (0.54 and 0.74 % in samples 2 and 3, CI on commit dda6a94). Scratch
decks of the same run with 0 V probes at TG, or at reltol 1e-5, read 0.08–0.10 %: TG is a 0.75 V
node behind 400 kΩ that reltol 1e-4 lets wander about 75 µV a step.

**Loop CM nearly unstable.** Loop CM's gain is about 110, with the tank CM pole near 2.5 MHz under
its 12 MHz crossover: 14° with a bare 0.5 pF on OCM. Fix: 130 kΩ in series, a zero near 2.5 MHz:
75.8° at the start state, 72.3° oscillating (loops at tt, commit d1c509b).

**CM correction one-sided.** The first correction could only strengthen the pfets and ran out of
range at ss_cold, where CT sat at 0.62 V. Fix: a correction device beside the replica nfet, moving
the replica current both ways around OCM = VBN, OCM preset to VBN.

**Loop CM on the drawn bias.** The start state's .ac read 41.3° at tt at the lowest code on the
drawn network against 57.2° on the schematic (scratch .ac, commit 68f5028's parent). With the
wiring capacitors of the extraction removed it read 57.5°; with only OCM's (20 fF over ten
neighbours) removed, 48.3°. Above the compensation zero OCM's pole is the 130 kΩ zero resistor
on OCM's own capacitance, and the wiring brought it down to the 50 MHz crossover. Fix: the zero
resistor at 65 kΩ (the 0.5 pF MIM kept, zero near 5 MHz): 65.8° at the lowest code and 66.5° at
the highest (crossover 39 MHz, gain at 1 MHz 38.8 against 37.3), 83.6° on the schematic; the
loops benches at tt then read pm_cm 66.9° and pm_cm_hi 67.5° (commit 68f5028), but ct_dip rose
from 134 to 156 mV at tt. With the bias network back on its schematic in gamlo.toml the resistor
is 130 kΩ again; the drawn network will need the lower value.

**Tank CM through the class-C transition (open).** CT leaves ±60 mV after 40 ns at every corner
(97–143 mV, CI on commit 0e462d0) and ct_err reads 48.6 mV in one mismatch sample. Causes: the
compensation capacitor was not preset with OCM, and in class C OCM settles where loop CM's gain
collapses, so mismatch is not corrected. Attempts: the capacitor preset (ct_dip 38–50 mV);
correction devices of 8/96, 12/96 and 16/96 with the compensation re-done (16/96 met both ct rows at
every corner but cut pm_cm to 29° at ss_cold, then kicked the tank before the seed at ff_cold);
the device on VSS; OCM not preset. The 8/96 device with its capacitor preset met ct_dip at the
corners (22–52 mV extracted, commit 951eb9f) but raised the filter residual under mismatch at
ss_hot to 0.78–0.91 %, and was not adopted. The worst imbalance found: OCM must move from VBN at the
class-A start to at least VBN + 0.12 V in class C (tt, lowest code) and 0.08 V below VBN at the
highest code.

**Loop T rang at ff_cold.** pm_tail read 37.4° oscillating at ff_cold on the first circuit; with the
revised start state it reads 71.8° (loops at ff_cold, commit 27e161d).

## Benches and meters

**First loop-margin method.** A second-order step fit of VBP and VBN broke on the compensation
zero's kick and on a slow tail. The loops bench now takes each response against an unstepped run,
averaged over whole carrier cycles, and reads the damping from the first overshoot.

**A step leaked across the loops windows.** The carrier cycle that straddled the CT step carried it
into loop T's last cycle mean (TAIL +90 µV against a 2.2 mV response), which the post read as
unsettled (CI on commit 177cc83 at ff_cold). Fix: each window takes whole cycles that end by the
next step; a pytest case puts the CT step at four carrier phases.

**dco stopped on off-grid edges.** The run stopped with a too-small step where a REFCLK edge or the
controller's 200.5 ps output event fell between points of the fixed step. Every source edge is on
the step's grid.

**XSPICE lowers trtol.** Any XSPICE device drops trtol from 7 to 1 for the whole circuit, which
doubled dco's run time. The deck sets xtrtol = 7.

**Icarus runs once a process.** The .ac and .noise after a d_cosim transient failed with mismatched
co-simulator counts. The controller is a Verilator library built by vlnggen; rtl/Makefile copies it
to a lower-case path, because ngspice lower-cases the library's path.

**The controller saw no reset.** With RST_N low from time zero there was no falling edge and CF
started at 0. RST_N now starts high, is asserted at 0.5 ns and released at 4 ns.

**.noise saved nothing.** With a .save list .noise stores nothing, and a one-point sweep gives no
integrated plot, so `setplot previous` returned another node's spectrum. The deck saves all before
the small-signal runs, sweeps three points, and the post checks each run's frequency.

**The dco tank probe saw the pairs on.** With VBN parked at VDD in sleep the pair nfets conducted
across the tank in the EN-low probe (Rp 23 against 35 Ω, commit 284c880). The probe pulls VBN to
0 V through 100 Ω.

**A false operating point after the transient.** The tank probe and the bias .noise after the
transient started from the record's last state and, in HSPICE mode, settled with TP at 2.78 V (Rp
34 against 246 Ω at ss_cold, commit 32900d5); the same cause made VBP's noise read 21 or 41 nV/√Hz.
Every small-signal run now comes before the transient from a fresh operating point.

**dco's window ended before the tank CM had settled.** The amplitude rose 1.02 % over the 100 ns
before 289 ns in mismatch sample 2 (CI on commit 177cc83), following the tank CM's slow recovery
after the class-C transition. Fix then: the window moved to REFCLK edges 9–13.

**The meter took ringing for the seed.** With the tank ringing before the seed, growth was taken
over the ringing and the frequency was refused. Growth (40 dB) is now checked against the injected
charge over the probed tank capacitance, in tune and dco.

**Plain ngspice differs from signoff.** Scratch copies of signoff's run folders gave other figures
(t_settle 8.2 against 12.75 ns) until `set ngbehavior=hsa` was put in their .spiceinit, as signoff
runs ngspice in HSPICE mode. Scratch decks compared with signoff runs need that setting.

## Layout

**Coarse bank.** LU.2: the switches were up to 150 µm from a p-tap (a tap strip beside each side
of the bank). licon.9 and psdm.5a: the drivers' poly contact 0.215 µm from the pfet diffusion (pfets
moved 0.05 µm). Symmetry: a W = 40 nf = 8 switch has five columns on one side and four on the other,
so the TP side had more wiring to VSS (29.4 against 22.5 fF); the parity now alternates row by row
(27.2 against 26.8 fF). Area: the bias resistors moved beside the bank (44.67 × 217.90 to 46.27 ×
161.40 µm).

**Pairs.** nsdm.1/psdm.1 between the ABBA segments (0.7 µm spacing); met3.6 on one-track trunks
(1.0 µm minimum trunk); capm.11 between the coupling MIM tabs (the CN row 2.2 µm further out);
TP/TN balance: TN lay beside TAIL, VDD and VSS and TP beside none (70.0 against 60.3 fF), so TAIL and
VDD now run between TP and TN (65.9 against 63.0 fF). TP, TN and TAIL are 1.2 µm wide for the
coupling and tail currents.

**Bias network.** Taps of the wrong kind along the rows (n-tap in an n-well); two via boxes of one
net 0.12 µm apart (one met1 box); folded timing resistors 9 % high from each piece's head resistance
(drawn whole); the sequencer's gates spread over 30–40 µm (the n and p device of each gate in one
column). Loop CM on the drawn bias read 40.6° at tt against 59.9° on the schematic: OCM's 20 fF of
wiring behind the 130 kΩ zero resistor makes a pole near 60 MHz at the 62 MHz crossover, and three
floorplans did not bring OCM under about 20 fF.

**Pairs bench held the typical bias.** bench/pairs_gm.sp held VBN and VBP at their tt values, so
the tail fell to 1.27 mA at ss_cold and pairs_gneg read 6.24 mS, for a bias the oscillator never
has. The bench now sinks 3.2 mA from TAIL and servos VBN (TAIL at VDD/7) and VBP (the pfets carry
the same current), each through a 1 Ω, 1 F low-pass and a tanh limit: without the limit the VBP
servo settled at −2.6 kV on the extraction. −G reads 10.49–12.28 mS over the corners (signoff run
of signoff/gamlo_pairs.toml, commit 035352e, extracted).

**Coarse Q at ss_hot.** Branch Q at code 0 read 29.9 at ss_hot (limit 30), set by the W = 40
switch's on-resistance at ss and 85 C. Fix: low-Vt switches of the same size: Q 30.8 at ss_hot,
the step 53.1–71.3 fF (signoff run of signoff/gamlo_coarse.toml, commit 7664390, extracted).

**Off coarse switches over 1.89 V (closed since: coarse bank off-plate bias, below).** An off switch has its gate at 0 V and its
plates at VDD with the tank swing on top. The coarse bench drives a code-15 and a code-0 copy with
1.6 V peak differential at 2.7 GHz (above the 1.55 V of the highest code at ff_cold) and reads
2.38–2.53 V between two terminals of an off switch (extracted, commit 7664390). Attempt 1: the off
plates biased near VDD/2 from a low-Vt diode stack with a 7 pF MOS capacitor met the row on the
bank's bench (1.52–1.62 V), but in tune the bit-3 plates were pumped to −0.03 to −0.62 V, because
the pull-up pfet (source at the bias, body at VDD) had too little overdrive to restore them after
the tank CM moved at EN: the highest-code amplitude drifted 10.4 % at ff_cold and ss_cold, the fine
step read 11.4 kHz at ff_cold and f_hi 2.593 GHz at ss_cold. The bank went back to plates at VDD. A
fix needs a pull-up with full overdrive and a bias that recharges the plates within the settle
window. Other devices over 1.89 V at ff_cold's highest code (scratch transient, schematic, 1.54 V
peak differential): the coarse switches 2.62–2.65 V; the coarse drivers 1.913–1.931 V; the bias
network's XQI2 1.924–1.927 V and XSSB, XSPRE, XSCB and XIE 1.92 V; the buffer's XMEN and XMBS
1.920 V; the medium and fine inverters 1.890–1.896 V; 54 of 172 devices in all, most by under
40 mV, while VDD reads 1.882–1.888 V there. The pairs stay under 1.785 V.

**Bias filters drawn: latch-up spacing (LU.3).** The five 9.9 pF filter capacitors (L = 8, 10 µm
fingers) first stood in rows of their own above the filters' resistors: 80 of their p-taps were
more than 15 µm from an n-tap (Magic, LU.3). Each capacitor row now stands between two p rows of
the filters' pfets, and the OCM follower's W = 40 pfets are in 8 fingers (a 10 µm finger put its
row's bottom 15 µm from the row's n-tap). DRC and LVS pass (signoff run of
signoff/gamlo_bias.toml, commit 68f1c01); the block is 179.2 × 582.0 µm (104,268 µm², against
46,624 before the filters).

## Release and bias noise

**The release fell inside the windows.** REL was an RC delay, 166–308 ns after EN over the corners,
inside dco's settled window at ss_hot. Fix: REL is a third ramp like PST's and DAMP's, 20 µA from PD
into an nfet MOS capacitor (gate at VDD, channel on the ramp, inverted throughout). A W = 4 L = 2
source read 98–126 ns (L unlike PD's does not track), and a pfet MOS capacitor 86–98 ns (its
capacitance falls near the trip at ss_cold). REL now rises 224.3 / 216.1 / 223.2 ns after EN at tt /
ss_cold / ff_cold (tune copies at 3.125 ps, commit 4c736cf, schematic). tune and dco print t_rel_ns
and refuse a window that starts less than 50 ns after REL.

**Released at 137 ns the filter did not settle (attempts 1 and 3 at the release time).** With REL
at 137 ns TAIL still falls 12–31 mV after it (loop T and the tank CM settle slowly in class C), and
MT's Cgd carries that onto the isolated gate: residual 0.68 % at tt with the old filter, and 0.88 %
at ss_cold with the new one. REL moved to about 220 ns (the ramp's capacitor W = 144): residual
0.182 / 0.246 / 0.204 % at tt / ss_cold / ff_cold.

**Tail-gate noise.** TG read 11.5 nV/√Hz at 1 MHz: the 400 kΩ filter resistor's own noise into
2.9 pF. Fix: 1.2 MΩ on about 9.5 pF, with a 6.6 pF nfet MOS capacitor CX kept off TG through the
start, precharged by a 2× copy of the tail-gate source and joined to TG by a fourth ramp near 71 ns
while the bypass still holds TG on TGR: TG 2.52 nV/√Hz at tt. Failures on the way: the copy diode's
gate on the far side of its switch (TGX 80–470 mV high); source and diode switched apart (5–15 mV
kick on CX); the copy drawn as merged-finger devices (4.5 mV low); switches too weak at ss_cold.
Attempt 2 (13 pF CX with W = 32 switches) read a residual of 0.515 % at ff_cold, because the larger
bypass's step at REL outweighed the capacitance; the 6.6 pF cut is kept. The join costs the
bias_settle row: 75.7–81.1 ns on the drawn bias (a 1–5 % tail step at 71 ns).

**Loop amplifiers' flicker noise.** The largest parts of VBN's noise were loop T's nfet loads (W = 2
L = 1, 37 and 36 nV/√Hz, mostly flicker). They are W = 8 L = 4 now: VBN 64 to 38–43 nV/√Hz, pm_tail
unchanged. Loop CM's loads at W = 16 L = 2 took VBP from 41 to 30 nV/√Hz but pm_cm to 48.2° at tt
(55.3° at W = 8 L = 1): not adopted.

**Phase-noise estimate (attempts 1–5 missed, attempt 6 met).** All .noise-based estimates at
1 MHz, tt, against −108 dBc/Hz; the table is the phase-noise budget of each attempt:

| Attempt | Circuit and run | Estimate | Leading term |
|---|---|---|---|
| 1 | first circuit, dco at tt | −95.7 | VBP −96.4 (36 nV/√Hz, −481 ± 58 MHz/V) |
| 2 | second cut of the start state, dco at tt | −102.4 | tail gate −104.8 |
| 3 | third cut on the drawn pairs and coarse bank, commit 003ae13 | −99.0 | VBP −101.4 (41 nV/√Hz on the drawn pairs) |
| 4 | schematic, pushing resolved to 6–10 % of K (Walsh-pattern steps), commit a841897's circuit | −98.4 | TG −101.3 (11.5 nV/√Hz, −959 ± 54 MHz/V) |
| 5 | tail filter 1.2 MΩ on 9.5 pF, loop T loads L = 4, scratch dco, commit e4143c6 | −97.7 | VBP −98.4 (33 nV/√Hz) |
| 6 | VBN and VBP filtered after REL, OCM held, tail filter 4.8 MΩ, loop CM's offset trimmed (dco at tt, schematic, commit 68f1c01) | −115.1 | TG −118.2 (1.41 nV/√Hz, −1067 ± 87 MHz/V) |

VBN and VBP reach the core unfiltered after REL, through loops with gain at 1 MHz (the loops bench
reads loop T near 5–6 and loop CM near 32–38 there), so their filters and the loops' compensation
for the after-release state are what is left; the tank term alone is −129.9 dBc/Hz.
Attempt 6 meets the limit and the −115 design figure at tt: VBN −121.3 (6.94 nV/√Hz at the gates,
−139 ± 18 MHz/V), VBP −121.6 (4.63 nV/√Hz, −224 ± 15 MHz/V), tail gate −118.2, tank −130.0; the
pushing is now measured against slow loops (push residual 140 kHz against 88 kHz before). Before
the CM offset trim the same circuit read −113.7 (VBP −299 ± 23 MHz/V with CT 27 mV lower). At
ss_hot and ss_cold it reads −113.2 and −113.5 (stretch row −114 missed there): at ss_cold the tail
gate's term (−114.9) is led by CX's join switch XSCN (1.74 nV/√Hz), the next thing to widen.

**Bias filters after the release (attempt 6, the way there).** VBN and VBP now reach the pairs
through RC filters after REL (2.4 and 4 MΩ on 20 pF MOS capacitors), each capacitor held off its
port at the port's voltage until REL. Failures on the way, all at tt on the schematic (scratch
decks of the dco and loops small-signal parts and of a 460 ns tune record):
- Filters on VBN and VBP alone left both ports at 13–17 nV/√Hz: loop CM's correction device MCM
  draws its current from TAIL, a path around the VBP filter with a gain of 0.8 at 1 MHz, which put
  118 nV/√Hz on CT; CT reaches the ports through the pairs' coupling capacitors (11 % on 20 pF).
  Fix: OCM takes a 10 pF hold capacitor at REL, so loop CM's dominant pole is OCM's (gain 0.09 at
  1 MHz, CT 37 nV/√Hz).
- Loop CM's amplifier switched off after REL (OCM held on its own 0.5 pF) left the released
  operating point undefined (CT at 0.30 V in dco's .noise point); a 26 nA tail kept it defined but
  had a 23 mV offset (CT 80 mV low) and, at 260 nA, 19° with the VBP filter's pole. Not used.
- RELB taken from the REL ramp's own inverter: the loops bench holds REL's node low, which left the
  join switches on and broke loop T's start state (T0 2 against 42). RELB now comes from REL.
- Followers with W = 20 pfet loads sat in triode (their mirror node at 0.44 V: 16 mV offset) and
  with their inputs on the ports slowed the presets (VBN 31 mV low at the seed, the envelope 0.30
  against 0.51 mV at 20 ns); the bypass switches at W = 4/8 were nearly off at mid-rail (ports
  60 mV behind the presets). Fix: W = 80 loads and inputs, inputs on VBNI and VBPI, the presets on
  the ports, bypass and join switches W = 20/40.
- A 5 kΩ tracking path from CN to REL on both capacitors with a 200 µA follower: the follower had
  not arrived by CN, CFP joined 30 mV high and CT fell 300 mV after REL. On VBN a tracking load
  slowed loop T 20-fold before REL (TAIL 15 mV over VTREF there). Now VBN's follower holds CFN to
  REL and only VBP tracks (1.5 kΩ, from CN), which takes out its follower's 2–4 mV offset.
- OCM's follower at 25 µA reached OCM near 205 ns, and its inputs' kick (24 mV on OCM) was still in
  CT at REL; with L = 0.15 inputs its offset was 35 mV (CT 7 mV down at REL). Now 100 µA, W = 4
  L = 0.5 inputs, W = 40 loads: 9 mV.
- ct_err read 29.9 / 35.4 mV (lowest / highest code; limit 30): loop CM's own offset had left CT
  27 mV under VDD/2 at the start state and 18–21 mV under it in the window, which the fast loop
  had partly made up after REL. Fix: the reference divider's bottom unit 4 % long (CT 0.9006 V at
  the start state).
- The tail gate then led (−112.9 dBc/Hz, 2.3 nV/√Hz, 2.0 of it the 1.2 MΩ resistor): now 4.8 MΩ.

**bias_settle after the filters (open).** The drawn bias's own row (signoff run of
signoff/gamlo_bias.toml, extracted, commit 68f1c01) reads 124.8 / 218.8 / 228.6 / 75.3 ns at
tt / ss_hot / ss_cold / ff_cold, against 75.7–81.1 ns before: in its stand-in core (the pairs at DC,
no oscillation) the tail current still moves by more than 2 % near REL at tt and the slow corners.
Not mended: the start rows in the whole circuit (tune) read as before.

**The loops bench after the release.** With each loop's gain at 1 MHz well under 1 (loop T 0.06,
loop CM 0.09 at tt, .ac at the released operating point; crossovers near 120 and 100 kHz, 77° and
84°), a loop settles in microseconds, while the bench's after-release windows are 140 ns (loop T)
and 40 ns (loop CM): its step responses there cannot show these loops' margins. The loops bench at
tt (schematic, commit 68f1c01's circuit) read, at the lowest
code, 73.3° (loop T) and 71.7° (loop CM) oscillating before REL, then 44.1° for loop T after REL
(the overshoot of a response that has not returned in 140 ns, not a margin) and refused loop CM
(not settled in 40 ns), which stopped the post before the highest code: pm_cm and pm_tail were not
measured. The start-state and released .ac (scratch copies of the bench's small-signal part, both
codes) read 56.1–57.1° (loop CM) and 82.3–85.3° (loop T) at the start state and 71.5–93.1° after REL
at tt, ss_hot, ss_cold and ff_cold, each loop's gain at 1 MHz after REL 0.034–0.088 (T) and
0.081–0.099 (CM).

## Benches and cost

**Simulation cost.** At a fixed 2 ps step CI took 74 min (544 CPU-min). Every transient now runs
at 3.125 ps with every source edge on its grid (the seed's edges 9.375 ps, flat 81.25 ps): tune at
tt 8.6 against 14.4 CPU-min, dco 9.1 against 14.3 (its record 615.75 ns: the reference clock stops
after edge 13); f moves −0.009 % (f_lo) and −0.017 % (f_hi), the fine step and t90 by under 0.1 %
(signoff sim at tt, schematic). The ss_hot mismatch samples, read by amp_mc alone, run the lowest
code only (3.6 against 7.3 CPU-min): the deck reads the kit's mismatch switch through a resistor's
value, VDD and the temperature. dco's small-signal runs cost 3.4 s of its 9 min.

**Pushing unresolved.** Three-period pulses on a drifting frequency gave −245 ± 120 MHz/V on VBP,
so |K| + 2σ doubled the term. The reference clock now stops after the settled window, and VBN, VBP
and TG take currents of both signs in orthogonal Walsh patterns of eight 25 ns steps, fitted with a
quadratic drift: σ 5.6–9.6 % of |K| at tt. Attempt 1 (3 µA into VBN, 40 µA into VBP) moved the
nodes ±50–80 mV, beyond small signal, and left 1.46 MHz rms; 1.5 µA and 15 µA, with VBP on the
fastest pattern, leave 220 kHz. A refused pushing fit leaves the estimate out and keeps the other
figures.

**The loops bench measured a state the product never has.** Its operating point had EN high, so
REL was high, and its ".ac start state" was the released circuit at a class-A point. The bench now
takes each loop's margin in three states at both code ends: the start state by .ac with REL held
low through a bench resistor, oscillating from EN with REL held low, and oscillating after the
product's REL, each step against an unstepped run. It refuses a margin where the loop's amplifier
has under 100 mV across an output device, and a step less than 50 ns after REL. Loop T's windows
needed 140 ns: at ss_cold before the release its response decays with about 35 ns (80 ns windows
were refused as unsettled), and loop CM's window before the release 60 ns, for the compensation
zero's slow tail at the highest code. Before the release loop T is read on TAIL alone: at the
lowest code VBN still drifted about 0.3 mV per 50 ns at the end of a 140 ns window at every
corner (CI on commit a9f2873), loop CM's slow recovery reaching it through the replica, while
TAIL had settled (71.2–73.3°). The first cut also started the transients from the EN-high
operating point (the sources' dc values), which was not a start from EN; the transients now start
with EN low.

**The loops bench ran out of memory.** In CI on commit a89e833 each loops run grew to 5.8 GB and
was killed: after `reset` its transients saved every node of the circuit. Fix: one deck-level
.save of the vectors the post reads, and each record's plot destroyed once written (165 MB in a
short check at tt).

**The release fell under dco's guard in one sample.** In the same CI run REL rose 241.3 ns after EN
in mismatch sample 2 at tt, 48.5 ns before the settled window at REFCLK edge 9, under the 50 ns
guard, so idd_mc and pn_mc had no value. Fix: the window moved to edges 10–14 (321.0–446.0 ns);
CI on commit 4226b7a read every sample.

**Merged-finger extraction.** Magic's netlists give every finger its own instance (pairs 132,
coarse 136, bias 383 MOS instances), and a tune run on the extracted pairs, coarse bank and bias
took 58.7 min at 3.125 ps. layout/merge_fingers.py (`make merged`) joins the equal fingers of a
device (the same drain, gate, source and body in that order, the same sizes and junctions) into one
instance with m the finger count, and sums the capacitors between the same two nets: pairs 27,
coarse 38, bias 206 instances. A first cut summed the fingers into one wide device (nf the count).
The kit's models give each instance its own 50 Ω body-resistor network (rbodymod = 1), which nf
does not divide, so an off switch's junctions reached VSS through one network instead of 64: the
code-15 Q read 113.6 against 163.3 on Magic's netlist, while the step and the code-0 Q (switch on,
junctions shorted) hid it. Joining fingers of either orientation also put the code-0 Q 1.0 % high.
Now, at tt, every figure of the coarse, pairs and bias benches equals Magic's (code-15 Q 163.256
against 163.290, which netlist order alone moves by as much), and tune on the merged pairs and
coarse bank equals tune on Magic's within 0.07 % (f_lo 2.1051 GHz, f_hi 2.6161 GHz, t90 34.67 ns)
at 10.0 against 18.2 CPU-min (scratch copies of the configurations with `extracted` set, commit
aac1531). Only tt was compared.

**The drawn bias network's cost.** With gamlo.toml on the merged extraction a loops record of
250 ns took 284 s against 110 s on the schematics. The bias network was the cause: its merged
netlist still held 206 MOS instances (112 in the schematic), because Magic gives the fingers of
one device unequal junctions (shared diffusion goes to one of them) and both orientations. A 40 ns
start at tt cost 1.96× the schematic's with it, 1.17× with the schematic bias and the drawn pairs
and coarse bank, and no less with the bias network's wiring capacitors dropped (1.3×), so the
instances, not the 860 capacitors, set it. `merge_fingers.py --pool` joins a device's fingers of
either orientation and sums each net's junction areas and perimeters, shared equally over the m
copies, so each net keeps its junction capacitance at every voltage: bias 110 instances, pairs 8.
At tt the bias bench reads t_settle 77.85 against 77.89 ns and itail12 10.16 against 10.15 % on
Magic's netlist, the pairs bench equal to four digits (gneg 11.096 mS), and the coarse bank pooled
read its code-0 Q 1.0 % high (47.86 against 47.39), so the coarse bank keeps its fingers'
orientation. A 120 ns start then cost 1.41× the schematic's. Of the rest, the bias network's 838
wiring capacitors cost a fifth: grounding the 563 couplings under 1 fF between two signal nets
(each becomes a capacitor of the same value from each of its nets to VSS, `--couple-min 1f`, so
each net keeps its load) brought the 120 ns start to 1.16× (50.2 against 43.1 s; all wiring
capacitors dropped: 49.5 s). Against Magic's netlist at tt the bias bench then reads itail 3.082
against 3.084 mA, t_settle 77.85 against 77.89 ns, itail12 10.11 against 9.73 % and t_vtref 51.90
against 52.39 ns (VTREF's couplings to the sequencer's nets move its settling by 1 %), and loop
CM's start-state .ac 67.2° against 66.9° on the pooled netlist with every coupling.

**The drawn bias network in the whole circuit (closed since: the whole circuit on the drawn core, below).** signoff/gamlo.toml with all three drawn
blocks (commit f180de7, `make test` on a clean clone, stopped after the tune runs) read at tt every
tune row as before but ct_dip (155 mV), while at ss_cold and ss_hot the tail filter's residual
read 0.615 and 0.528 % (0.245 and 0.213 % on the schematic bias, CI on commit 4226b7a), so the
meter refused the final amplitude and t90 there; at tt 0.438 % (0.375 % with every coupling kept).
The drawn network's release leaves about 2.5 times the schematic's step across the filter
resistor; the cause is not found yet. The bias network runs from its schematic in gamlo.toml
until then (signoff/pending, key layout). In the same run mismatch sample 2 read ct_err 80.2 mV
and sample 3 rang before the seed: the merged devices' m copies shared one mismatch draw with the
sigma of one finger, sqrt(m) times too much (the kit scales it by 1/sqrt(l·w·mult)); merged
devices now carry mult = m. The schematics of the buffer, medium and fine banks still give kit
devices m copies without mult, so their mismatch is pessimistic by sqrt(m) (the buffer's tail
XMT has m = 52).

**The drawn pairs in the whole circuit (open).** With the pairs and coarse bank drawn and the bias
network on its schematic (commit 91829aa, `make test` on a clean clone, stopped after the tune
runs) every corner met every tune row but ct_dip, with the filter residual at most 0.293 %
(ss_cold). Under mismatch, sample 3 at tt swallowed the highest code's seed (0.092 mV seen for 0.4
mV: the tank was still damped at 14 ns and grew from 15.5 ns), and samples 3 and 4 read ct_err
30.3 and 31.5 mV (limit 30); CT sits 11–27 mV under VDD/2 at the corners, and the samples spread
it by about ±20 mV. The kit draws each instance's mismatch in netlist order, pairs first, so the
drawn pairs' eight instances (six in the schematic) give the pairs and the bias network other
draws than the schematic's, under which CI on commit 4226b7a met these rows. Both margins are
thin by design: the seed comes 0.3–0.6 ns after the damping switch opens, and ct_err's
systematic part takes most of its 30 mV at ss_hot. The pairs run from their schematic in
gamlo.toml until the damping's end and CT's centring have margin.

**The loops bench's four records a code end.** Each code end ran four records: a reference and a
stepped run with REL held low (250 ns), and the same after the release (480 ns). The first 250 ns of
both pairs is the same circuit, so one pair now does it: a bench switch holds REL low until 250 ns,
after the windows before the release, then lets the product's REL rise (its ramp has crossed by
then), and the same currents step back at 310 and 450 ns, at least 50 ns after REL, so the state
after the release is the reference's. 2 × 490 ns a code end against 2 × (250 + 480): 33 % less.
Each code end is its own bench (loops, loops_hi), so that the two run in parallel: the loops runs
started after every tune and dco run and so ended CI. The locked rows pm_tail and pm_cm read the
lowest code; pm_tail_hi and pm_cm_hi hold the same limits at the highest.

**The loops after the release cannot be stepped.** With VBN and VBP filtered after REL (attempt 6
of the phase-noise estimate) both loops cross near 100–170 kHz there, and a current step settles
in microseconds: the loops bench's after-release windows (140 and 40 ns) read loop T at 44.1°
from an unfinished response and refused loop CM as unsettled (tt, schematic, branch run). The
oscillating state after the release is therefore no longer stepped: the bench takes the released
state by a full .ac at the released operating point (REL free, not oscillating), with its
amplifiers' headroom there, and its oscillating records end at 250 ns with REL held low. A record
long enough for a 100 kHz loop (tens of µs at 3.125 ps) is beyond CI's time, so the margin of the
oscillating state after the release is not taken (signoff/pending, key loops_after_release).

## The whole circuit on the drawn core

**The drawn filter resistors are RC lines.** With the redrawn bias network in the whole circuit
(tune at tt, ss_cold, ss_hot and ff_cold, drawn pairs, coarse bank and bias, branch commit
a19e715) the tail filter's residual read 0.96-2.48 %, and tune refused the final amplitude and
t90 everywhere. After REL TG fell steadily, 1.5 mV over 200 ns at ss_cold, while TGR held
(scratch copies of the run saving TG and TGR). The bias bench alone showed the same on Magic's
netlist and on the merged one, with every wiring capacitor dropped too. The cause was the
resistor itself: drawn, XRF's 4480 um is 56 folds, each carrying its share of the poly's
capacitance to the substrate. So the resistor is a distributed RC line whose slowest mode is
near 80 ns. Its ends were bypassed until REL, but its middle still lagged TG's rise from 0 V by
about 90 mV at REL, and after REL it emptied into TG. The schematic's single instance lumps that
capacitance at its two ends. The schematic split into 56 pieces reproduced the drift (TGR - TG
1.30 mV against 0.29 mV at 440 ns, bias bench at ss_cold).
Fix: XRF in four quarters and VBP's XRFP in two halves, each inner join held at the driven end
until REL by a W = 1 tap switch. The quarters settle 16 times faster. On the bias bench the drawn
TG is then flat after REL (TGR - TG 0.41 mV from 250 to 440 ns, against 0.36 mV on the schematic
split the same way). The same fix took the drawn bias bench's bias_settle from 75.3-228.6 to
75.5-81.8 ns (signoff run of signoff/gamlo_bias.toml, branch commit 4083df4): the tail current no
longer moves more than 2 % near REL, and only the CX join at about 71 ns is left. DRC and LVS
pass.

**The release's step on the drawn tail gate.** With the taps, the residual still read 0.44-0.61 %
(tune at tt, ss_cold, ss_hot, drawn core, branch commit 4083df4; the limit is 0.5). Most of it was
a step at REL, not a drift. Two causes were found:
- VBN sat 12-14 mV above loop T's output VBNI before REL at ss_cold. VBN's follower held CFN at
  VBNI, so the join stepped VBN down by 13 mV, and the tail with it. MT's Cgd carried that step
  onto TG. Fix: the follower senses the port VBN. That left 0.44-0.53 % (branch commit d5d9e12),
  the highest code the worst.
- The bypass switch's charge at REL was not taken back: its W = 8 dummy (half of the W = 16
  switch) left TG 0.3-0.4 mV low at tt on the drawn network. Screened at tt on scratch copies
  of the merged netlist (residual lowest / highest code):
  - XCF 34 um: 0.37 / 0.48 %;
  - XCF 40 um: 0.34 / 0.45 %;
  - XCF 40 um with a W = 10 dummy: 0.08 / 0.20 %.

  The last is built.

**The drawn pairs: mismatch sample 3 rings before the seed (open).** With every block drawn (tune at
tt with samples 1-4, ss_cold, ss_hot and ff_cold, branch commit 405b70c), every corner met every
tune row but ct_dip: residual 0.07-0.17 %, env_min at least 0.360 mV, the seed at most 0.908 mV
(ff_cold), ct_err at most 17.5 mV. Sample 3 at tt carried 0.15-0.2 mV of offset across the damped
tank. As the damping switch opened, 2 ns before the seed, that offset rang and grew to 0.061 mV
(lowest code) and 0.138 mV (highest) before the seed; tune_post refused its start. That left t90_mc
and env_min_mc without a value. The damping's end is bounded on both sides (the damping's end
against the seed on the drawn core, in its own section), so a fix has to shrink the kick itself.
Until then the pairs run from their schematic in gamlo.toml.

**NOM on the drawn core.** With the drawn pairs and bias network too, NOM read 2.394 GHz at tt,
46 MHz low, against 4.6 MHz with the drawn coarse bank alone. Their wiring adds about 80 fF across
the tank. XCfix went from 22.9 to 22.0 um: 2.0 MHz high (dco at tt, scratch run on the drawn core).

**Tank CM on the drawn bias network.** In the settled window CT sat 8-10 mV lower than on the
schematic: 8.9 / 16.4 mV under VDD/2 at tt (lowest / highest code), 25.6 / 29.1 at ss_hot and
10.2 / 18.7 at ss_cold. ct_err read 29.3 mV at ss_hot, against a limit of 30 (tune, drawn core,
branch commit 4083df4). Loop CM's divider trim XRC7 went from 10.4 to 10.54 um, which lifts CT by
about 10.6 mV.

**CI time on the drawn bias network (45 min aimed at, missed).** `.ci/run` on a clean clone of
commit d9a0fe4 took 54 min on 8 cores, 390 CPU-min. On commit d4568be (bias network on its
schematic) it took 47 min and 321 CPU-min. Three cuts were made for it:
- tune's settled window moved from 400-450 to 350-400 ns;
- the fine step's windows went from 45 to 30 ns, so a record is 470 against 550 ns, and the ss_hot
  samples' lowest-code record ends at 400 ns;
- the drawn blocks' own configurations run beside the whole circuit's.

Per run, the drawn network still costs more than these cuts took off. tune read 13-19 min a run
(188 CPU-min for 14 runs), dco 14-17 min (140 CPU-min for 9) and loops about 8 min. The drawn
network's folded resistors (167 instances against 37 on the schematic, two nodes each) and its
couplings add to every step. The KLU solver (below) was not adopted. A lumped model of the folds
would have to be shown equal to Magic's netlist, with the filter lines' dynamics that the tap
switches now tame.

**The solver as a cost lever (not adopted).** ngspice's KLU solver ran a whole tune record at tt
in 330 s against 422 s for Sparse (scratch copy of CI's tt run, commit d4568be). The figures did
not agree, though. f_hi read 2.7548 against 2.7513 GHz and REL rose 210.7 against 225.4 ns after
EN. Inside the deck's flow, the transient's starting point with EN low differed too: CT read
1.5796 against 1.5954 V. The tank CM is a floating node in sleep, fixed only by leakage. The
deck's standalone operating points and the first 40 ns of a transient agreed to 5 uV under both
solvers. Sparse stays until the difference is understood.

**CI over its 120 min on a slower machine.** `.ci/run` on a clean clone of commit 38e2cd1 took
122 min on 8 cores at 2.0 GHz (919 CPU-min), where the same runs had taken 53 min and 376
CPU-min. Each run cost about 2.4 times as much (tune up to 41 min, dco up to 43), and CI was
stopped at 120 min on the landing of that commit. A scratch check on this machine put a start
record at 1.7 ms a Newton iteration alone and 3.0 ms in CI's full load. Every step is device
evaluation: the KLU solver took 9 % off and relaxing reltol to 1e-3 took 17 %, each changing the
figures. Fix: the tune and dco transients now run at a fixed 6.25 ps, with every source edge
on that grid (the seed's edges 12.5 ps, flat 75 ps: 87.5 ps worth, the same charge). A tune record at tt
took 238,214 iterations against 452,083. Trapezoidal integration lowers f by (ωh)²/12, 0.05 %
at the lowest and 0.08 % at the highest code at 6.25 ps. Against CI on commit 38e2cd1 (signoff
sim at tt and ff_cold, the same circuit) f_lo moved −0.05 % (2.1870 to 2.1860 GHz at tt), f_hi
−0.08 % (2.7539 to 2.7518 GHz), the fine step −0.19 % (70.18 to 70.05 kHz), NOM from 6.28 to
4.86 MHz above 2.44 GHz, t90 by under 0.1 ns, the seed at ff_cold from 0.943 to 0.946 mV, ct_dip
by under 0.1 mV, idd by 0.3 µA, the phase-noise estimate by 0.01 dB and loop T's margin before
the release by 0.13°. CI on that commit (7b0e6c6, loops at 6.25 ps too) ran 89 min and 670
CPU-min, but loops_hi at ss_hot gave no loop T margin before the release: its TAIL response
strayed 2.00 % of its size over the window's last tenth, against the 2 % that loops_post
allows (1.88 % at 3.125 ps). The response there has a slow tail of about 120 ns, and the
figure moves with the window: a scratch run at 6.25 ps, ss_cold, lowest code, no CM step, read
loop T's margin 69.8° with the window ending at 190 ns, 64.9° at 250 ns and 49.6° at 330 ns,
and the settle test passed and failed in turn as the window grew. So loops and loops_hi keep
3.125 ps and their decks as they were, on which CI had met every loop T row; the power-up
record (outside CI) keeps its 3.125 ps too. The window dependence of the pre-release margin is
open: no window read below the limit, but the figure is not settled. `.ci/run` on a clean clone of commit
ee48e95 (tune and dco at 6.25 ps, loops at 3.125 ps) passed in 81 min and 589 CPU-min, the loops
figures equal to those on commit 38e2cd1.

## Crossings

**Crossings on commit afc7212 (make crossings; the drawn coarse bank and bias network, the
pairs from their schematic).** Every row of loops, loops_hi and tune is met at the four crossings
but ct_dip (81.1–109.9 mV, worst x_ss_cold_rc_typ), as at the corners: pm_cm 50.5° and pm_tail
59.4° at x_ff_rc_high, env_min 0.366 mV at x_ss_cold_rc_typ, the seed at most 0.822 mV, the filter
residual at most 0.124 %. doc/crossings.md holds this run.

**Crossings on commit 0f3fe22 (make crossings; schematic with the drawn coarse bank, the bias
filters and the loops benches as now built).** Every row of loops, loops_hi and tune is met at the
four crossings but ct_dip (86.7–109.5 mV, worst x_ss_rc_low), as at the corners: pm_tail 61.8°
and pm_cm 53.9° at x_ff_rc_high (41.1° there on commit bcbcc01), env_min 0.127 mV at
x_ff_rc_high, the filter residual at most 0.260 %. doc/crossings.md holds this run.

**Crossings on the schematic of commit bcbcc01 (make crossings).** pm_tail read 41.1° at
x_ff_rc_high (ff, 1.89 V, −20 C, passives high), and the tail filter's residual 0.60 % at
x_ss_rc_low and 0.55 % at x_ss_cold_rc_typ, where the RC-timed release came earlier than at the
corners; the tank rang before the seed at x_ff_hot_lowv. doc/crossings.md holds that run.

**Crossings on commit a9f2873 (tune only).** `signoff sim signoff/crossings.toml loops tune` at
the four crossings ran beside CI at low priority and was stopped when CI needed the machine; the
tune runs had finished, the loops runs had not. Tune (schematic, worse code): f_lo at most
2.280 GHz, f_hi at least 2.664 GHz, fine step 30.95–90.71 kHz, t90 20.8–46.7 ns (x_ff_rc_high the
slowest), amplitude 0.969–1.017 V, envelope minimum at least 0.288 mV, seed 0.37–0.54 mV, ct_err
at most 24.5 mV, filter residual 0.15–0.30 %, REL 216.0–224.8 ns after EN: every tune row met
there but ct_dip (105–151 mV, as at the corners). The ramp-timed release mended the residual at
x_ss_rc_low and x_ss_cold_rc_typ and the ringing at x_ff_hot_lowv. Loop margins at the crossings
were not taken on this circuit, and doc/crossings.md was not re-generated (its generator reads the
whole run's log).

## Coarse bank off-plate bias

**What is built.** An off plate is tied straight to its own tank rail (a to TP, b to TN) by a
transmission gate (low-Vt nfet W = 1, gate hn; low-Vt pfet W = 1, L = 0.35, gate gn, its n-well
on the rail it ties to), so it sits at the tank CM that loop CM holds at VDD/2, with the MIM's
share of the swing on top, and draws no bias current. An on plate goes to 0 V through the 55 kΩ
resistor and a pull-down nfet, as before. hn, the ties' gate, carries a 105 fF gate capacitor:
the ties couple the swing onto it (57 mV peak to peak and 29 mV over VDD at ff_cold without it).
On the schematic the bank's bench (1.6 V peak differential at 2.7 GHz) reads vpk_off 1.54–1.61 V,
the off plates' lowest 0.10 V, code-15 Q 52–85 (plates at VDD before: 52–70), code-0 Q 33.80 at
ss_hot (33.72 before), step 55.5–74.1 fF (scratch run of commit 36739b4's netlist). On Magic's
extraction (signoff run of signoff/gamlo_coarse.toml, commit 36739b4): step 52.14–70.20 fF (53.1
before, worst ff_cold), code-0 Q 30.98 at ss_hot (30.8 before), vpk_off 1.47–1.51 V, off plates'
lowest 0.13 V, code-15 Q 44 (ff_cold) to 146 (ss_cold); 48.25 × 175.50 µm (46.27 × 161.40 before).
Tune, schematic, commit 36739b4 (scratch copy of the bench saving the plates): every row met at
the four corners but ct_dip (pending, 99–140 mV as before): f_lo 2.2921 GHz at ff_cold (2.295
before), f_hi 2.6228 GHz at ss_cold (2.6386 with the plates at VDD in the same scratch run: the
off junctions at VDD/2 hold more capacitance), t90 at most 26.9 ns, amp 0.8270 V at ss_hot, fine
step 27.19–72.76 kHz, filter residual at most 0.311 % (0.245 before, ss_cold), seed at most 0.661
mV (tt, highest code). At tt the highest code starts faster: t90 16.52 ns against 40.86 with the
plates at VDD (scratch run of the previous netlist), so the seed shows larger there (0.661 against
0.407 mV); f_hi 2.7494 against 2.7667 GHz. With the merged extraction of the bank alone (pairs and bias on the
schematic): f_hi 2.541 GHz at ss_cold, f_lo 2.2606 GHz at ff_cold, every other row as above.

**Attempt 2: an nfet tie from pa to the rail (behind the resistor).** The bank's bench met
(1.57–1.65 V), but in tune at ss_cold the nfet, its source at mid-supply and its body at VSS, was
near off at the operating point and conducted only in the swing's valleys: the bit-3 plates sat
0.15 V under the tank CM and were still rising at 450 ns, and code-15 Q fell to 61.5 at ss_cold
(schematic run build/sim-tune-s1, not committed as a result).

**Attempt 3: transmission gate behind the resistor.** A standard pfet (body at VDD) beside the
nfet: code-15 Q 32.4 at ss_cold, as both devices are near off at mid-supply and the small node
between tie and resistor charged through a tie resistance near its own reactance. With the pfet's
n-well on its rail: 48.7; with 27.5 kΩ on bits 1–3 (bit 3's plates settling in about 40 ns at
ss_cold against 94 ns): 61. Tune met every row at ss_cold and ff_cold on the schematic, but on
Magic's extraction of that layout code-15 Q read 33.5–60 (signoff run of
signoff/gamlo_coarse.toml, commit 5aee425): the drawn pa node (6–10 fF of wiring) put the ties
in their lossy range; with the ties removed from that netlist it read 158 at ss_cold. Hence the
ties now sit on the plates, whose 1.2 pF leaves no such node, and pa hangs from the plate
through 55 kΩ as before.

**Tank frequency drift at the highest code is not the bank's.** khz_per_100ns at the highest code
read 478.5 kHz/100 ns at ss_cold with the bank as it was (plates at VDD; scratch tune run of the
previous netlist, schematic) and 382–446 with each new bias (402.5 now), 0.5–14 at ff_cold.

**Start transient below 0 V (both before and now).** The tune bench sets the code 1 ns before
EN, with CT at 1.15 V before EN; as the bits open and CT then dips to about 0.44 V at 10–20 ns,
the plates follow through the MIMs: bit 3's off plates reach −0.42 V (ss_cold) and −0.57 V
(ff_cold), on the schematic of commit 36739b4, for about 50 ns, against −0.72 V with the plates at
VDD. The on plates at the lowest code do the same (−0.61 V), so the on switches see 2.19–2.33 V
from gate to drain there for about 10 ns, as before the change. Settled (after 400 ns), the off
plates stay within 0.26–1.63 V and the off switches within 1.58 V of any terminal.

**Devices still over 1.89 V at ff_cold (settled, tune, 1.89 V supply).** In the off state the
switch gate gn ripples 30–46 mV below 0 V with the tank CM, so the I inverter and the J inverter's
gate-to-drain read 1.92 V; in the on state gn rides 4–7 mV over VDD and the plates dip 13 mV below
0 V, so the on switch reads 1.894–1.897 V. Both were there with the plates at VDD (drivers
1.913–1.931 V); holding gn would take a capacitor several times the switch's overlap on every gn.


## The damping's end against the seed on the drawn core

**The seed swallowed on the drawn core (a19e715).** With the drawn pairs, coarse bank and bias
network (merged extraction), DAMP passed the damping switch's threshold, taken here as CT + 0.6 V
(1.5 V with CT at VDD/2), 13.8–13.9 ns after EN's 50 % point at tt, 13.9–14.1 at ss_hot and
14.4–14.5 at ss_cold, after the seed at 12 ns: the record showed 0.06–0.09 mV (tt), 0.13–0.19
(ss_hot) and 0.04–0.06 (ss_cold) for 0.4 mV injected (scratch start-window deck: tune's circuit
to 40 ns, DAMP, PST and CT saved; tune at tt on a19e715 read 0.090 mV). Two causes add: the
ramps start and end later on the drawing (PST ends 10.4–11.0 ns after EN against 8.0–8.6 on the
schematic), and at the seed CT sits at 0.31–0.36 V at ss_cold against 0.68–0.76 V elsewhere, so
the slow DAMP edge must fall further there before the low-Vt switch is off.

**Attempt 1: stronger DAMP pull-down.** XQI2_n W = 2 (about 3x), the enable inverter 4x, XCDD
W = 50.8, the seed 14 ns after EN: the switch went off 12.6–12.7 ns after EN at tt, ss_hot and
ss_cold, but the fast edge left a 0.007 mV kick across the tank at tt's highest code, which grew
to 0.056 mV in the ns before the seed, 10.3 % of the seed shown (tune_post refuses over 10 %).

**Attempt 2: slow edge, earlier ramps.** Back to a weak pull-down (W = 0.7), XCDP W = 31.6 and
XCDD W = 44: pre-seed ringing 0.0005–0.0045 mV at tt, ss_hot and ss_cold, but the corners spread
by 1.1 ns (the switch off 12.0–12.1 ns after EN at ff_cold, 13.0–13.2 at ss_cold), and at
ff_cold's highest code, where the start grows with a time constant near 0.35 ns, the tank rang at
0.105 mV before the seed, 12.5 % of it. With XCDD W = 41 and W = 1 the tank rang at 0.108 mV at
tt's highest code (18.8 %), 2.5 ns after the switch went off.

**What bounds the window.** The drawn core kicks the tank as DAMP falls (the same at tt without
mismatch, so the drawing's own asymmetry), and from then the start grows with tau 0.35 ns at
ff_cold and about 0.47 ns at tt's highest code. 1.5–2 ns between the switch's threshold and the
seed at every corner is therefore not compatible with a quiet tank at ff_cold: with 1.5 ns the
tune run read pre_seed 0.033 mV and the seed shown 1.02 mV at ff_cold's highest code (the ring
and the seed in phase; the seed row's limit is 1 mV), with 1.6 ns 0.059 mV (8.9 %). At ss_cold
the seed still shows as injected with the switch's threshold only 0.16–0.3 ns before it (0.34 and
0.50 mV), since there the low CT leaves the switch nearly off well before DAMP reaches CT + 0.6 V.

**Fix: the damping a little later than aimed, the seed 13.5 ns after EN.** The enable inverter
4x (W = 4/8: ENB's 64 fF of wiring), XCDP W = 31.6 (PST ends 9.5–10.1 ns after EN as drawn),
XCDD W = 48 and the DAMP pull-down W = 0.85, L = 1, with the seed at 15.5 ns in the benches (13.5
ns after EN's 50 % point). DAMP passes CT + 0.6 V 12.5 ns after EN at ff_cold, 12.7–12.8 at tt,
12.8–12.9 at ss_hot and 13.2–13.3 at ss_cold, so 1.0, 0.7–0.8, 0.6–0.7 and 0.2–0.3 ns before the
seed; it passes 1.5 V 12.2–12.6 ns after EN (0.9–1.3 ns before the seed). The tune runs at the
four corners (drawn pairs, coarse bank and bias, commit d3480e6, signoff sim, scratch output)
read the seed shown 0.34–0.61 mV at the lowest code and 0.50–0.84 mV at the highest, pre_seed
0.0006–0.011 mV (at most 1.3 % of the seed), env_min 0.368–0.634 mV; with the seed at 16 ns
(commit 1928097) ff_cold's highest code read 1.02 mV and pre_seed 0.033 mV. t90 is refused in
both for the tail filter's residual (0.93–2.26 % over the corners, limit 0.5), which a19e715
shows as well (1.24 % at tt); taken from the same records regardless, t90 reads 17.5–29.8 ns.

**Still open: mismatch sample 3 rings before the seed.** The five samples at tt (tune, commit
ca93666, seed 13.5 ns after EN) read the seed shown 0.46–0.56 mV at the lowest code and
0.62–0.89 mV at the highest, and pre_seed 0.005–0.020 and 0.015–0.038 mV in samples 1, 2, 4 and 5
(at most 5.0 % of the seed). Sample 3 rang at 0.057 mV (lowest code, 10.3 %) and 0.162 mV
(highest, 18.1 %), so tune_post refused its start. Its record carries 0.14 mV of static offset
across the tank while damped, which steps to 0.20 mV as the switch opens (13.3–13.75 ns) and rings
from there; a shorter gap narrows ss_cold's margin (0.2–0.3 ns now), so the kick itself, the
offset across the opening switch, has to shrink.

## Loop CM margin on the drawn bias network

**Where the margin went.** On the drawn bias network (merged extraction, integration commit
a19e715) the start state's .ac read pm_cm 42.4° at the lowest code and 42.6° at the highest
(tt; crossover 26 MHz, gain 30.3 at 1 MHz), 42.1° at ss_cold, 43.7° at ff_cold and 49.1° at
ss_hot; the schematic reads 57.2°. OCM carried 88 fF of wiring (26 fF to VSS, 11 fF to VBNF,
9 fF to PS, 8 fF to RELB, the rest under 5 fF each): the OCM hold's follower input FO1 and its
join switches SJOn and SJOp stood among the filters, so OCM's trunk crossed the block. With
OCM's wiring capacitors removed from the netlist the start state read 50.1°, with every wiring
capacitor removed 58.8° (scratch .ac of the start state, tt, lowest code, as below).

**Tried, not adopted.** All scratch .ac runs of the loops bench's start state (REL held low) on
the merged extraction at tt, lowest code, unless stated:
- the zero resistor at 0.5–0.7 of 120 kΩ with the MIM grown to keep the zero near 2.5 MHz:
  49.5–62.7°, but gain at 1 MHz 23–27 against 30.3 (the larger MIM); the MIM at 15.5 µm read
  the same margins with the gain kept, and a larger MIM alone (19–22 µm) gained nothing
  (44.0 and 43.9° against 44.2°).
- the amplifier doubled (80 µA tail, every device twice as wide) with 60 kΩ and 1 pF: 40.1°
  (crossover 34 MHz; the wider output devices add to OCM).
- the floorplan alone (below, 120 kΩ): 44.2° (crossover 34 MHz): short of 45°.
- the floorplan with the zero resistor alone lowered, L = 84 (85 kΩ, the amplifier at 40 µA;
  commit 384843c): start state 55.5–64.0° over tt, ss_hot, ss_cold and ff_cold at both codes,
  but ct_dip at ss_hot rose from 135.7 to 151.0 mV (tune at tt and ss_hot, commit 384843c,
  build/sim-k84-tune; a19e715's network in a scratch copy of the same decks read 137.2 mV at
  tt and 135.7 at ss_hot), at tt 134.9 against 137.2. At ss_hot, lowest code, in scratch
  150 ns tune records: 120 kΩ 136.1 mV, 100 kΩ 144.6, 92 kΩ 147.4, 85 kΩ 150.5 (a19e715: 135.7).

**What is built.** The follower's inputs and tail (FO1, FO2, FOT) and the join switches (SJOn,
SJOp) now stand beside the amplifier in its two rows; OCMF, on its 9.9 pF, runs up to CFO
instead. OCM's wiring is 29.5 fF (10 fF to VSS, 5 fF to PS, 4 fF to OCMF). The CT dip follows
the amplifier's current more than its small-signal gain (the transition swings the amplifier's
inputs by tens of mV): with 85 kΩ, at ss_hot, lowest code (scratch 150 ns records) a tail of
60 µA read 129.6 mV and 80 µA 117.2 mV, at a start-state margin of 51.9° and 50.5° at tt.
So the tail is 80 µA (XMCT W = 8, nf = 2) and the zero resistor L = 72 (73 kΩ at tt, zero near
4.4 MHz, MIM kept at 0.5 pF): start state 55.6° at tt, 65.7° at ss_hot, 57.6° at ss_cold and
55.1° at ff_cold (scratch .ac, emulated on the L = 84 extraction), CT's dip at ss_hot 120.8 mV
(scratch 150 ns record). The supply current rises by 40 µA.

**Confirmed on the drawn network** (signoff sim of loops and loops_hi at tt, ss_hot, ss_cold and
ff_cold, commit 8bc6c58, merged extraction of the pairs, coarse bank and bias network; run
build/sim-final-loops): pm_cm 55.65–66.93° (worst ff_cold) and pm_cm_hi 55.82–67.12° (worst
ff_cold). Lowest code, start / before REL / released: tt 56.4 / 71.4 / 97.1°, ss_hot 66.9 /
71.2 / 103.7°, ss_cold 59.1 / 71.0 / 89.9°, ff_cold 55.7 / 71.6 / 95.0°; the highest code within
0.8° of these. Gain at 1 MHz in the start state 19.1–38.3 (31.9 at tt, 30.3 before), in the
released state 0.105–0.120 (tt 0.120). pm_tail 68.3–72.8° and pm_tail_hi 69.5–72.2°. cm_range
37.1–54.7 µA/V; the amplifier tail's least VSD over the CT sweep is 0.126 V at ss_cold (0.215–0.235
V elsewhere), where its slope is still 37 µA/V. The network's own configuration (signoff run
of signoff/gamlo_bias.toml --only drc,lvs, commit 8bc6c58) passes DRC and LVS; its bias_settle
row (open) read 74.3–235.6 ns with L = 84 and the amplifier at 40 µA (commit 384843c), and was
not run again.

## Loop CM before CN

**The miss.** From the damping's end until CN (near 70 ns after EN) VBPI has no tracking load:
VBP's follower holds CFP, and the 1.5 kΩ path from VBPI into CFP closes at CN. The loops
benches took their start state with EN high at the operating point, where CN is already high,
so this state was not measured. With the ENC ramp held low too (loops and loops_hi, signoff
sim at the four corners, commit 263237b, drawn coarse bank and bias network, schematic pairs),
loop CM read 39.89 / 40.22° (lowest / highest code) at ff_cold, 42.20 / 42.58 at tt, 46.84 /
46.98 at ss_cold and 54.19 / 54.53 at ss_hot, crossover 55 MHz and gain margin 6.8 dB at
ff_cold; loop T there read 81.6–85.4°. Every other state read 53.6° or more.

All attempts below were first taken in scratch copies of that run's decks at the lowest code:
the state before CN by .ac (EN high, REL and ENC held low), CT's dip from 160 ns transients of
the loops bench's oscillating run (the largest excursion of CT's 0.42 ns mean from VDD/2 after
42 ns, EN at 2 ns). Without a change these read a dip of 57.2 mV at ff_cold, 97.1 at tt, 114.5
at ss_cold and 119.4 at ss_hot.

**Attempt 1: a tracking load from the damping's end.** 1.5 kΩ into 20 pF on VBPI raised the
state before CN to 56.0° at ff_cold (10 pF 53.5°, 5 pF 48.8°, 2 pF 40.0°; a plain 1.5 kΩ to
a fixed voltage 60.8°). CFP cannot take that role before CN: its follower slews it down from VDD
at 400 µA and reaches VBPI only 55–60 ns after EN at ff_cold. With the capacitor ideally
precharged to VBPI and joined at the damping's end, the transient failed at ff_cold: the
load's 30–50 ns time constant held VBP near 0.95 V through the class-C transition (1.07 V
without it), CT rose to 1.13 V, 190 mV over VDD/2, and OCM fell to 0.13 V, out of the
correction range. At ss_hot the dip read 106.8 mV. Not adopted.

**Attempt 2: a lower zero resistor.** XRZC at 55 or 60 kΩ (a parallel resistor in the
scratch deck, the MIM kept or grown to keep the zero): 50.2° or 46.7° at ff_cold before CN,
but CT's dip at ss_hot read 145.1 or 135.8 mV against 119.4 (+22 or +14 %), and at ff_cold
79.4 or 71.2 mV against 57.2. A change that deepens the dip by over a tenth is not taken.

**Attempt 3: a speed-up capacitor on the CT divider.** The divider's 50 kΩ top (CT to CTD)
against CTD's own capacitance is a pole in loop CM, and a capacitor across the top turns it into
a lead near the crossover. In the scratch .ac at the four corners, before CN: 30 fF read
56.5–67.7°, 40 fF 59.3–70.6°, 50 fF 60.4–72.4° and 70 fF 58.7–72.6°; loop CM's gain at 1 MHz is
unchanged. With 45 fF CT's dip read 67.0 mV at ff_cold (57.2 without), and at tt, ss_cold and
ss_hot within 0.6 mV of the dip without it. Drawn as XCSU, a 4.6 µm MIM (about 45 fF, top plate
on CTD) at the left end of the bottom MIM row on a plate of its own, CTD's trunk down the block's
left edge (at its terminals' median it ran beside PST's trunk: 4.6 fF to PST), the network
passed DRC and LVS, and signoff sim of tune, loops and loops_hi at the four corners (samples 0,
commit e9a82c9, merged extraction) read loop CM before CN 58.33 / 58.75° at ff_cold, 61.32 /
61.77 at tt, 66.05 / 66.26 at ss_cold and 71.99 / 72.43 at ss_hot, every other state 69.3° or
more, and ct_dip 70.5 mV at ff_cold, 98.6 at tt, 112.8 at ss_cold and 119.2 at ss_hot (CI on
d9a0fe4: 62.1–117.8, worst ss_hot). The five samples at tt (signoff sim of tune, same commit)
then read ct_dip_mc 81.7–144.2 mV against 85.7–126.0 (+14 %) and ct_err_mc 44.07 mV in sample 2,
over its 30 mV limit (CI on d9a0fe4: at most 28.36). bias_settle read 31.3 ns at ff_cold
against 10.5 (tt, ss_cold and ss_hot as before): there the tail current's bump near 30 ns
peaks near 1.9 % of its final value, next to the row's 2 % band, and XCSU moves it across (the
same deck with XCSU's line taken out read 10.6 ns).

The samples are not the same draws as before. Every added or moved device changes the order of
the extracted netlist's instances, so sample 2 of the new netlist is a new draw of the whole
circuit's mismatch. With XCSU's plates joined in that sample's deck (the instance kept, so the
draw is the same; the lowest code's record, signoff's ngspice settings) CT sat 40.3 mV under
VDD/2 at 350–400 ns, as with XCSU working (40.3 mV), and its dip read 149.3 mV against 142.7
with XCSU: the sample's error and dip are the draw's, not XCSU's. Over 24 seeds of the start state's operating
point at tt (scratch copies of the loops deck with signoff's ngspice settings) CT sat 10.9 mV
above VDD/2 on average with a standard deviation of 21.7 mV without XCSU, and 12.3 and 22.6 mV
with it; one seed gave unrelated values in the two netlists. So the five samples of ct_err_mc
(limit 30 mV) pass or fail on the draw, with XCSU or without it. A loop CM amplifier of 4x the
area (the pair and mirror at twice W and L) narrowed the spread to 16.0 mV (24 seeds, without
signoff's settings), but with XCSU its loop read 39.5° at ff_cold and 42.2° at tt before CN. XCSU is not built: on its
netlist's draws ct_err_mc, a row met before, reads 44.07 mV, and ct_dip_mc, a listed miss, reads
14 % worse, and a row once met may not be missed. pm_cm, pm_cm_hi, pm_cm_precn and
pm_cm_precn_hi stand in signoff/pending with the figures of the circuit as built (39.89 /
40.22° at ff_cold); the best figure reached, 58.33° with XCSU drawn, is recorded here. Landing
XCSU first needs loop CM's offset spread well under ct_err's 30 mV, for any draw.
