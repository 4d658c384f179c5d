# Design notes

These notes record each design failure met on GAMLO, with its cause and fix, and each attempt at a
limit that is still missed. Figures name the run that made them; all are from the schematic
(kit devices with junction areas and estimated wire loads) unless a note says otherwise.

## Simulation cost

A whole-circuit transient at tt costs 0.32 to 0.35 CPU-s per simulated ns with one ngspice thread
(three 130 ns runs of the static-code circuit took 39 to 43 s each; a tune run, two 450 ns records,
takes about 6.5 min). A dco run (571 ns with the controller, then .ac and .noise) takes 6.6 CPU-min,
a loops run 1.5 CPU-min. The whole `signoff run` of signoff/gamlo.toml on commit d1c509b (tune at
4 corners and 10 mismatch samples, dco at 4 corners and 5 samples, loops at 4 corners) took 24 min
on 8 cores and 151 CPU-min, with two other simulations sharing the machine. This is within the
45 min budget for CI. The whole `.ci/run` on a clean clone of commit 145458f (apt, venv, the
controller's build, pytest and the same `signoff run`) took 21 min and 153 CPU-min.

## Tuning range misplaced

The first circuit ran from 2.329 to 3.112 GHz at tt, with NOM near 2.66 GHz, so the lowest code
could not reach 2.36 GHz at ff_cold. The tank lacked about 0.34 pF of fixed capacitance, and the
coarse bank's span below NOM was too small to put NOM at 2.44 GHz with the lowest code at or below
2.18 GHz. The fixed MIM was enlarged from 22 to 25.3 µm square (1.29 pF) and the coarse unit MIM
from 8.2 to 8.4 µm square. Three 130 ns transients at tt with static codes (scratch decks on the schematic with the
kit's tt models; lowest, NOM with CF 32, highest; frequency over 100–130 ns) then read 2.164, 2.442 and 2.796 GHz, inside the plan's
budget of at most 2.18 and at least 2.72 GHz at tt.

## Tail filter did not settle

The whole circuit oscillated at both code ends, but the lowest-code record kept falling in amplitude
(−2.4 % over the 100 ns before 250 ns at tt, signoff sim of tune after the range was re-centred;
the meter demands under 1 %), so the tune post-processor gave no figures. The bypass switch's
injection was only −0.3 mV and was not the cause. The filter closed at 32 ns while TAIL was still
near 0.06 V with the tail device in triode; when loop T then lifted TAIL, the tail device saturated
with its gate isolated behind the filter resistor, and its gate charge moved the tail gate 42 mV
above the mirror diode, about 40 % extra tail current, with VBN at the top of loop T's range. The
filter's τ was also 0.62 µs rather than 1 µs, because the tail gate is 1.4 pF, not 2.3 pF. Fix: the
bypass is released from a second RC delay, about 107 ns after EN, once TAIL has reached VTREF; the
filter has 0.9 pF of its own and 560 kΩ (τ 1.3 µs by .ac); the bypass switch is W = 2 µm with a
half-size dummy driven in antiphase (0.02 mV of injection in a bias-only run). A 350 ns whole-circuit
run at tt, lowest code (scratch deck, schematic), then drifted −0.11 % per 100 ns over 150–250 ns, with 0.275 mV (0.34 % of
the tail current) across the filter resistor at the end.

The 1.04 V lowest-code amplitude of the first circuit came from that excess current. At the true
2.35 mA the lowest-code amplitude at tt is 0.73 V on the first tank and 0.55 V on the re-centred
one, and the start, which begins only after TAIL reaches VTREF, came at 110–150 ns. The start margin
and the amplitude at ss_hot must be re-sized on the true tail current (pending rows t90 and amp).

## Loop CM nearly unstable

The CM loop's gain is about 110 (OTA 67 × replica 0.21 × core CM 7.9), not the planned 3, and the
tank CM pole near 2.5 MHz lies under its 12 MHz crossover. With the bare 0.5 pF on the OTA output it
had 14° of phase margin and rang at about 11 MHz (ζ ≈ 0.16) while oscillating, so the amplitude kept
swinging after the filter fix. Fix: 130 kΩ in series with the 0.5 pF, a zero near 2.5 MHz that
cancels that pole: 75.8° at the start state and 72.3° oscillating (loops bench at tt in the `signoff run` on commit d1c509b). A 2 pF and
32 kΩ network damped it more but held CT at 0.66 V for 100 ns at the start.

## First loop-margin method failed on a healthy circuit

Fitting VBP and VBN with a second-order step fit broke down: VBP's CM response carries the
compensation zero's 155 % kick, and VBN's 0.3 % overshoot on a slow tail was refused as shorter than
one ringing period. The loops bench now takes each response against an identical run without the
steps, averaged over whole carrier cycles so that slow drift cancels, and takes the damping from the
first overshoot of TAIL, CT and VBN.

## Start-up at the lowest code grows from a residue

In a 130 ns run at the lowest code (tt), the 1 mV seed at EN decays to 0.2 µV by 30 ns while the
tail is still in triode (TAIL near 0.05 V) with the pair gates preset to CT. The start state has no
net gain when the seed arrives.

`make seedcheck` (tune at tt with the full seed and with half of it, commit d1c509b's circuit, run
in build/seedcheck) confirms it: the lowest-code envelope falls to 0.02 µV before it grows, and
halving the seed moves t90 from 123.93 to 124.30 ns, 0.37 ns against the 3.93 ns that the growth
(τ = 5.67 ns) predicts for a start from the seed. The check fails: at tt the start does not come
from the seed. In the corner run the lowest code does not start at all at ss_hot, and t90 is
161 ns at ss_cold. These stand in signoff/pending under t90, amp and the rows at ss_hot.

## Start state, first cut (not adopted)

A first cut of the revised start state was simulated outside the project's netlists (whole-circuit
300 ns transients at the lowest code, seed 12 ns after EN). It presets the pair gates past their
resistors during a 9.5 ns pulse, boosts the tail-gate mirror five times during that pulse, sets VBN
from a quarter-scale pair diode on 625 Ω, moves the CM amplifier to divided inputs into a
pfet-input 5T stage, lengthens the pairs to L = 0.2 µm and raises the tail to 3.2 mA. Every bias
node then arrived within 12 ns at every corner and the envelope stayed above 0.77 mV. It was not
adopted, for these failures:

- At ss_hot the net negative conductance at the start is about 0.2 mS against about 1 mS needed,
  so growth τ is 15 ns and the final amplitude about 0.50 V. The lowest-code amplitude is about
  1.75·I·Rp with a loaded Rp near 135 Ω at tt, so even the whole 5.0 mA budget (tail near 3.4 mA)
  does not give 0.85 V at ss_hot. The gm-to-loss ratio (pair width, coupling ratio, bank and gate
  losses) must rise, not only the current.
- Presetting VBN from below was limited by charge (about 2.4 pC from 400 µA). Parking VBN at VDD in
  sleep, so that the generator diode discharges it, cured this.
- VBP taken from a replica with its source on TAIL arrived after the tail, and the nfets emptied the
  tank CM from 1.0 to 0.4 V in 2 ns. A separate source resistor for the replica raised CT at the
  seed to 0.88 V at tt but only 0.59 V at ss_hot.
- The CM loop recovers CT over 60–100 ns, which sets t90 (73 ns at tt).
- The voltage across the filter resistor stayed near 0.4 mV at tt (0.51 % of the tail current)
  whatever the resistor; its cause is not found.

## dco bench: simulator traps met

- The run stopped with a too-small time step at 23.575 ns: the REFCLK edge fell between points of
  the 2 ps grid. Every source edge is now placed on that grid.
- It stopped again at 477.027 ns where the controller's output event landed exactly on a time
  point. The controller's delay is 200.5 ps, off the grid.
- Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, which doubled the
  run time. The deck sets `xtrtol=7`.
- An Icarus co-simulation runs only once in an ngspice process, so the .ac and .noise after the
  transient failed with mismatched co-simulator counts. The controller is now a Verilator library
  built by ngspice's vlnggen. ngspice lower-cases the library's path, so rtl/Makefile copies the
  library to a lower-case path when the clone's path has capitals.
- The Verilator model saw no reset with RST_N low from time zero (no falling edge), and CF started
  at 0. RST_N now starts high, is asserted at 0.5 ns and released at 4 ns.
- With a `.save` list `.noise` saved nothing, and a one-point noise sweep makes no integrated plot,
  so `setplot previous` returned the previous node's spectrum. The deck saves all before the
  small-signal runs and sweeps three points, and the post script checks each run's frequency.
- Single pushing steps on a drifting frequency gave nonsense (VBP at −1.8 GHz/V). The bench now
  pulses each node on and off for three clock periods, fits a linear drift, the fine code and one
  height a pulse, and carries the fit's standard error into the estimate (|K| + 2σ).

## Phase-noise estimate misses at tt (attempt 1)

The dco bench at tt (signoff sim, schematic) gives a .noise-based estimate of −95.7 dBc/Hz at 1 MHz
against the −108 dBc/Hz limit. The tank term alone is −127.3 dBc/Hz. VBP dominates (−96.4 dBc/Hz):
its pushing is −481 ± 58 MHz/V and its noise 36 nV/√Hz at 1 MHz; VBN and the tail gate, whose
pushing the record does not resolve, add −107.2 dBc/Hz each under the |K| + 2σ rule. VBP's noise
must be filtered, or its coupling to the frequency reduced, before this row can be met. The row
stands in signoff/pending.

## Limits missed at the corners

The `signoff run` on commit d1c509b (schematic) shows these misses. Each stands in signoff/pending.
No attempt at them has been adopted in the netlists yet; the attempts made are listed.

| Row | Figure | Cause | Attempts |
|---|---|---|---|
| f_lo, f_hi, fine_step, pm_cm, pm_tail at ss_hot | no value | the lowest code does not start at ss_hot | 1: the start-state first cut above (τ 15 ns, 0.50 V, not adopted) |
| t90 | 161 ns at ss_cold, dead at ss_hot | no net gain when the seed arrives; too little start margin | 1: the start-state first cut above (72 ns at ss_cold, ss_hot unsettled) |
| amp, amp_mc | dead at ss_hot | as t90; lowest-code amplitude 0.565 V even at tt | 1: the start-state first cut above (0.50 V at ss_hot) |
| main_all | no value at ss_hot and ss_cold | the dco post refuses the record when the pushing fit leaves 4.1 MHz rms (frequency still settling); no figure of the record is printed then | none |
| pn, pn_mc | −95.7 dBc/Hz at tt; −96.5 to −93.4 under mismatch | VBP noise times its pushing | none: only the estimate above, no circuit change yet |
| pm_tail | 37.4° oscillating at ff_cold | loop T rings while oscillating at the fast corner (ζ 0.34); cause not traced | none |

## Tune bench and meter for the revised start state

The tune bench now seeds at a fixed 14 ns, 12 ns after EN's 50 % point, at every corner and code.
Its charge is 0.9 mV on the tank capacitance that an .ac probe in the deck finds at the code before
each transient (EN low, CT held at VDD/2, C = 1/(ω²·2 nH) at the resonance). CF4 steps at 350 ns
and back at 400 ns, and the step is taken against the frequency interpolated between the windows
before and after, which cancels a linear drift. The deck writes the supply, the seed, TG, VBN, VTREF
and the pfet VSG at the seed's time, the mean voltage across the filter resistor over 300–350 ns and
the tail's gm/ID into tune_lo_op.dat and tune_hi_op.dat. gm/ID comes from one copy of the tail
device, set to the record's mean TG and TAIL and solved at TG ± 5 mV, so its own mismatch draw
shifts both points alike. tune_post prints every figure it can take, gives an error for each one it
refuses, and exits 1 if any was refused. signoff then takes no figure from that run.

Failures met while building the meter:

- A first cut called any envelope under 0.1 mV a start from round-off. It refused the highest
  code at tt, which dips to 96 µV and grows from the seed. Round-off is now an envelope under
  1 µV, ngspice's default vntol (the solver's absolute voltage tolerance). A dip between 1 µV and
  0.1 mV is printed as a number that misses the 0.1 mV goal. At ss_cold the minima are 0.011 pV
  and 2.2 nV, so there is a wide gap.
- At ss_hot, where the lowest code is dead, env_min read the seed's own ring (0.76 mV), because
  the dead record's final amplitude made the 1 % growth mark come at once. The envelope's minimum
  and growth τ now need a final amplitude of at least 0.35 V.
- A start-state candidate from the parallel bias rework (scratch run at tt, schematic) already
  rang at 0.30 and 0.46 mV in the ns before the 14 ns seed. The meter then read the seed as
  1.37 and 1.47 mV, and the envelope's minimum as the seed itself. Now, when the tank rings at
  over 10 % of the seed in the ns before it, env_min and t90 are refused, and pre_seed_mv is
  printed a code.

Figures of main's circuit from the schematic. Deck of commit ab76f12, `signoff sim
signoff/gamlo.toml tune --samples 0` at each corner, meter of the commit that adds this note.
"err" means refused: the post exits 1 at ss_hot and ss_cold.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| f_lo / f_hi (GHz) | 2.162 / 2.807 | dead / 2.668 | 2.060 / 2.665 | 2.301 / 2.961 |
| step lo / hi (kHz) | 47.5 / 83.3 | err / 79.3 | 31.7 / 55.2 | 50.1 / 88.6 |
| drift lo / hi (kHz per 100 ns) | 79 / 327 | err / 642 | 147 / 469 | 21 / 140 |
| seed seen lo / hi (mV) | 0.81 / 0.65 | 0.76 / 0.67 | 0.69 / 0.71 | 0.91 / 0.92 |
| tank C probed lo / hi (pF) | 2.697 / 1.582 | 3.028 / 1.753 | 2.957 / 1.756 | 2.391 / 1.419 |
| env_min lo / hi (mV) | 0.149 / 0.096 | err (dead) / 0.0096 | err / err (round-off) | 0.874 / 0.835 |
| growth τ lo / hi (ns) | 5.60 / 2.13 | err / 1.92 | 6.25 / 1.11 | 3.47 / 1.10 |
| t90 lo / hi (ns) | 88.9 / 39.5 | err / 66.1 | err / err | 36.7 / 26.1 |
| amplitude lo / hi (V) | 0.562 / 1.166 | err / 0.991 | err (filter) / err (filter) | 0.789 / 1.326 |
| ct_err lo / hi (mV) | 21.3 / 19.6 | 24.2 / 22.7 | 29.5 / 25.1 | 20.1 / 18.5 |
| ct_dip lo / hi (mV) | 105 / 71 | err / 116 | 146 / 147 | 82 / 46 |
| filter residual lo / hi (%) | 0.39 / 0.04 | 0.14 / 0.03 | 1.26 / 1.13 | 0.03 / 0.03 |
| tail gm/ID (1/V) | 12.4 | 10.9 | 13.5 | 13.8 |
| TG / VBN / VTREF / pfet VSG at 14 ns, lowest code (V) | 0.695 / 0.987 / 0.240 / 0.867 | 0.642 / 1.015 / 0.219 / 0.725 | 0.661 / 0.734 / 0.220 / 0.753 | 0.730 / 0.949 / 0.259 / 0.936 |

On this circuit the CM dip misses the ±60 mV goal at every corner: CT falls to about 0.80 V at
tt around 45 ns. The filter residual at ss_cold is 1.26 %, above the 0.5 % limit, so the final
amplitude is refused there. At ss_cold the seed dies at both codes, so the start comes from
round-off. These are faults of the start state, which is being reworked outside this bench.

`make seedcheck CORNER=ss_cold` on the same circuit fails (tune deck of commit 56cb92c, both
seeds, schematic). t90 at the lowest code reads 161.378 ns with the full seed and with
half of it, a shift of 0.0001 ns against the 4.33 ns that the growth (τ = 6.25 ns) predicts. The
envelope's minimum is 11 fV and 0.42 pV. That agrees with the tune meter's round-off verdict at
ss_cold.

Under the five mismatch samples at tt (`signoff sim signoff/gamlo.toml tune --corner tt --samples 5`,
deck of commit 56cb92c, schematic), sample 2 has 0.69 % of the tail current across the filter
resistor at the lowest code. Its final amplitude and t90 are refused, so every _mc row of tune
has no value. Over the other samples, t90 at the lowest code is 84.9–90.8 ns and its amplitude is
0.557–0.602 V. env_min is 0.083–0.206 mV, under the 0.1 mV goal at the highest code in sample 4
(0.083) and at the lowest code in sample 2 (0.099). ct_dip is 92–114 mV and ct_err 10.6–20.7 mV.
The step is 45.8–47.7 kHz (lowest code) and 80.6–83.7 kHz (highest). The tail's gm/ID is
12.1–12.5 /V, which follows each sample's own operating point.

## Start state, second cut (helper A, schematic)

All figures in this section are from the schematic, from scratch decks in the helper's run folder
(`mkdeck.sh` decks: lowest code, EN 50 % at 2 ns, IBIAS switched on with EN, 1 mV seed 12 ns after
EN's 50 % point, 300 ns records, one ngspice thread), unless a `signoff sim` run is named. Final
circuit: commit 27e161d.

- **Start margin sized by the coil.** `bench/start.sp` (new) forces the tank with an ideal
  differential source, so the pairs' current cannot reach their gates, and takes the pairs' gm
  through the coupling divider against the rest of the loaded tank. On the first circuit it read
  1.16 (tt), 0.96 (ss_hot), 1.16 (ss_cold), 1.44 (ff_cold): no net gain at ss_hot. The coil alone is
  4.8 mS of the 6.5 mS loss at ss_hot (Q 8.3 at 2.0 GHz), so only gm can move the ratio. Fix: pairs
  W = 96 µm (n and p, L = 0.15), 1.15 pF couplings, 1.5 kΩ gate resistors (R·C 2 ns, no gate preset
  switches; 0.05 mS more loss than 8 kΩ), tail 3.2 mA. Now 1.94 / 1.72 / 2.04 / 2.31 (tt / ss_hot /
  ss_cold / ff_cold). **Still missed: start_margin ≥ 2 at ss_hot and tt.** A sweep (widths to 192 µm,
  tail to 3.6 mA) reached 1.92 at ss_hot only with 0.19 pF more tank capacitance, beyond the 0.13 pF
  that f_hi's 2 % margin at ss_cold allows. The added pair capacitance is 0.12 pF differential; the
  start bench's f0 at the lowest code moved from 2.158 to 2.115 GHz at tt (−2.0 %); f_hi was not
  re-measured at tt or ss_cold (estimate 2.57 GHz at ss_cold, at the edge of the 2 % margin).
- **Start from the EN transient, not the seed (ff_cold).** With gain from 5 ns and an e-folding time
  of 0.6 ns, the residue of EN's transient reached 100 mV before the seed at ff_cold (growth 21 dB
  over the seed). Fix: a 40 µm damping switch across TP/TN (in gamlo_pairs, new port DAMP from
  gamlo_bias) holds the tank without differential gain until about 8 ns after EN (tt; 10.5 ns at
  ss_hot), after the presets. Envelope minimum after the seed: 1.43 / 1.00 / 0.96 / 8.9 mV. At
  ff_cold the residue still grows to about 9 mV by the seed (growth 42 dB over it, at the meter's
  40 dB edge): the release comes 6 ns before the seed there.
- **VBN dragged down by the tank CM.** The tank sleeps near VDD; its fall at EN pulled the pair
  gates through 2.3 pF of coupling, and the gates drained about 1 pC from VBN after the preset, so
  TAIL sat at 0.1 V (tail in triode) at the seed. Fixes: a CT clamp to VDD/2 for the preset (pfet 24
  / nfet 6 µm, about 15 mA for 7 ns), loop T held off during the preset (it pulled VBN from its
  preset), and the VBN generator's supply switch widened (at W = 10 it dropped 0.3 V and starved the
  generator). **Still missed:** TAIL at the seed is 0.09–0.15 V against VTREF 0.24–0.27 V at every
  corner (VBN 0.94–0.99 V against 1.06–1.14 V at the operating point); TG is within 5 mV of its
  final value at the seed (0.746 of 0.751 V at tt).
- **TGR pulled low at the preset's end.** The boost's sink switch opened one inverter after its
  source switch, so 800 µA pulled TGR 30 mV low and TG recovered over 15 ns. The sink switch now
  opens on PS, before the source.
- **CM correction one-sided and out of range.** The first cut's correction could only strengthen
  the pfets, started from OCM = 0 and ran out at ss_cold; in the class-A operating point the replica
  nfet's 4 kΩ drain lift put it in triode at ss_cold (VBP 0.58 V), so CT sat at 0.62 V. Fix: the
  replica nfet is 1/96 of a pair nfet from VBN beside a 4/96 correction device from OCM, OCM preset
  to VBN, lift 1 kΩ, CM amplifier tail 40 µA. Operating-point CT: 0.874 / 0.823 / 0.829 / 0.922 V.
  Worst imbalance found: the class-C steady state needs VBP about 0.11 V above the class-A start
  (tt), which holds OCM near 1.1 V, the top third of its range, at every corner; mismatch not run.
  **Still missed:** final |mean CT − VDD/2| = 22 / 32 / 23 / 16 mV (ss_hot over 30), and CT leaves
  ±60 mV after 40 ns at every corner (worst 94–141 mV, at 42 ns, the class-C transition).
- **Filter residual: cause found.** After the release, TAIL's mean still moves (loop T settling,
  amplitude growth) and MT's gate–drain capacitance, about 1/15 of the tail gate's, carries it to
  the isolated TG: +60 mV on TAIL after the release gave +3.5 mV on TG (3.6 %) in a 300 ns record.
  That is why a smaller filter resistor did not move it. Fixes so far: release at about 155 ns, W = 4
  bypass. **Still missed:** 0.58 / 0.29 / 0.78 / 0.82 % at 300 ns (limit 0.5 %). A 2 pF filter
  capacitor cut the coupling but delayed TG's arrival by 3 ns and was reverted.
- **Loop T at ff_cold.** Scratch loops bench on commit 27e161d's circuit: pm_tail 69.6° (tt), 72.0°
  (ff_cold; was 37.4°), pm_cm 71.5° (tt), 65.5° (ff_cold). The CM input-range sweep
  (`cm_slope_min`, µA/V, new in the loops bench) is positive at every corner (17–29 µA/V), with the
  amplifier's tail at VSD ≥ 0.17 V.
- **Amplitude and current.** Lowest-code amplitude at 300 ns: 0.971 / 0.791 / 0.882 / 1.150 V, t90
  21 / 25 / 23 / 17 ns, idd (oscillating, lowest code) 4.70 / 4.47 / 4.54 / 4.88 mA. **Still
  missed:** 0.85 V design target at ss_hot (0.79 V, above the 0.7 V limit); idd above the 4.5 mA
  design figure at tt (limit 5.0 mA; not run under mismatch). The amplitude is about 1.4·I·Rp and
  the coil sets Rp, so 0.85 V needs about 3.5 mA of tail.
- **Sign-off runs on commit 27e161d (schematic).** `signoff sim signoff/gamlo.toml tune --corner
  ss_hot --samples 0` (seed still at EN in this bench): f_lo 2.008 GHz, f_hi 2.564 GHz, t90 29.8 ns,
  amp 0.799 V, fine step 56.3 kHz, all rows met; f_hi is only 1.7 % above 2.52 GHz, under the 2 %
  margin asked for (the wider pairs' 0.12 pF), and ss_cold's f_hi was not run. `signoff sim ... loops
  --corner ff_cold`: pm_cm 58.2°, pm_tail 71.8°, cm_slope_min 24.6 µA/V, met. Scratch loops at ss_hot
  and ss_cold: pm_cm 69.4° / 57.7°, but the post refuses loop T ("response has not settled by the
  record's end"), so pm_tail has no figure there: open.

## Core layout: pairs and coarse bank (klayout.db scripts)

`make layout` runs layout/gamlo_pairs.py and layout/gamlo_coarse.py (device drawing in
layout/sky130_draw.py, geometry taken from the kit's rules with margin); `make layout-png`
draws doc/gamlo_pairs.png and doc/gamlo_coarse.png. The pairs were first drawn at the sizes of
an earlier start-state netlist (L=0.2, nfet W=32 nf=8, pfet W=64 nf=16, preset switches on
PST); they are now re-drawn for the pairs netlist in netlist/ (see "Pairs re-drawn" below). The
failures met on the first drawing, with cause and fix:

- Coarse bank, Magic LU.2 (144 places): the bank's switches were up to 150 µm from the only
  p-tap (the drivers' VSS rail). Fix: a p-tap strip beside each side of the bank, 11.5 µm from
  the switches, tied to the VSS rail on met1.
- Coarse drivers, licon.9 + psdm.5a: the inverters' poly contact sat 0.215 µm from the pfet
  diffusion (0.235 needed). Fix: pfets 0.05 µm higher.
- Coarse, m1.2 and then ct.1_b: the first VSS tie's contact box came 0.065 µm from bit 3's
  inverter drain, and its second version overlapped the rail's own contacts into a
  non-square cut. Fix: one 0.4 µm contact box at the rail's right end, none added on the left.
- Pairs, nsdm.1/psdm.1: 0.6 µm between the ABBA segments left the implants 0.35 µm apart
  (0.38 needed). Fix: 0.7 µm.
- Coarse bank, symmetry: each W=40 nf=8 switch has 5 diffusion columns on one side and 4 on
  the other, so with `a` always on the 5 the TP side had more wiring to VSS than the TN side
  (bit 3: 29.4 against 22.5 fF). Fix: the column parity alternates row by row (27.2 against
  26.8 fF); Q at ss_hot moved from 28.46 to 29.90.
- Coarse bank, area: the first floorplan put the 60 µm bias resistors under the bank, which
  left 28 % of the block empty (44.67 × 217.90 µm). They now stand beside the bank, with the
  bank starting 1.4 µm above the drivers' met3 jogs (46.27 × 161.40 µm); DRC, LVS and the
  figures below are from this version.
- Coarse bench: `echo "name = $&vec[0]"` printed nothing under signoff ("no such variable");
  the figures are now printed with `print`.
- Pairs, wiring: TP, TN and TAIL were first 0.4 µm met2 tracks, which carry the coupling
  MIMs' current (several mA at 2.4 GHz) and the tail current; wire resistance and
  electromigration are not checked with parasitics = "c". They are now 1.2 µm (VDD, VSS
  0.8 µm), at 4 fF more across TP/TN (138 against 134 fF at tt).
- Pairs bench: the first guessed bias (VBN 0.95 V) gave a 0.06 mA tail; a DC sweep of the deck
  set VBN = 1.25 V (3.0 mA tail at tt) and VBP = VDD - 1.23 V (pfet current equal to the
  nfet current at tt).

Extracted off-state capacitance of the coarse bank (not fixed, for the lead): at tt, code 15
gives 237 fF differential extracted against 125 fF on the schematic, and code 0 1155 against
1096 fF (signoff run of signoff/gamlo_coarse.toml, bench/coarse_step.sp). Per MIM unit Magic
finds 7.2 fF between `a` and `b` (the switch's interleaved li and met1 columns, 0.21 µm apart),
7.2 fF between TP and `a` (met4 column over the plate margins) and 3.4 fF from each plate
node to VSS. The step falls from 64.7 to 61.2 fF at tt, and about 110 fF more fixed
capacitance at the highest code lowers f_hi by about 2.5 %. Shorter met1 columns would cut the
coupling but put tens of ohms of li in series with a 10 Ω switch, so they were not drawn.

Figures of the drawn blocks (`signoff run` of each configuration, extracted with
parasitics = "c", plain decks bench/coarse_step.sp and bench/pairs_gm.sp):

| Block | Figure | tt | ss_hot | ss_cold | ff_cold | Row |
|---|---|---|---|---|---|---|
| coarse | step, fF per LSB (schematic) | 61.2 (64.7) | 70.5 (74.2) | 70.6 (74.4) | 52.6 (55.9) | 50-80, met |
| coarse | bit 0 alone, fF (schematic) | 58.5 (64.4) | 67.6 (73.9) | 67.7 (74.0) | 50.1 (55.7) | - |
| coarse | Q at code 0 (schematic) | 45.1 (50.6) | 29.9 (29.3) | 39.8 (44.2) | 78.5 (88.5) | >= 30, missed at ss_hot |
| coarse | f step with 2 nH, MHz | 35.0 | 40.4 | 40.4 | 30.1 | - |
| pairs, first sizes | -G at 2.2 GHz, mS (schematic) | 6.05 (6.28) | 5.47 (5.69) | 5.49 (5.72) | 6.73 (6.98) | >= 9, missed |
| pairs, first sizes | C across TP/TN, fF (schematic) | 138 (98) | 143 (103) | 142 (102) | 132 (92) | - |

Areas: gamlo_coarse 46.27 × 161.40 µm = 7468 µm², gamlo_pairs (first sizes) 65.40 × 87.37 µm =
5714 µm². Wiring capacitance (CELL.wiring_fF): gamlo_coarse 565 fF, gamlo_pairs (first sizes)
363 fF. The pairs' figures at the present sizes are in the next section.

Whole-circuit trial on the drawn blocks (not committed): with the start-state netlists
(pairs with PST, its bias and top) and the layout keys of gamlo_pairs and gamlo_coarse set in
signoff/gamlo.toml, `signoff sim signoff/gamlo.toml tune --corner tt --samples 0` ran on the
two extracted blocks (the others on their schematics) and gave f_lo 2.110 GHz, f_hi 2.648 GHz,
t90 84.2 ns, lowest-code amplitude 0.773 V and fine step 58.2 kHz. The same run with
`--schematic` gave 2.147 GHz, 2.762 GHz, 81.4 ns, 0.836 V and 64.7 kHz. The drawn wiring
costs 4.1 % of f_hi, 1.7 % of f_lo and 7.5 % of the lowest-code amplitude at tt; the corners
were not run. (The extracted run used the first drawn versions: the coarse bank with its
resistors under it and fixed column parity, the pairs with 0.4 µm tracks.)

### Pairs re-drawn for the re-sized pairs netlist

layout/gamlo_pairs.py now draws netlist/gamlo_pairs.spice as it stands: nfet and pfet pairs
W=96 nf=24 L=0.15, each an ABBA row of four 12-finger halves with a one-finger dummy at each
end; four 24 µm coupling MIMs in a 2 × 2 block above the devices (CN1 | CN2 below, CP1 | CP2
above, TN top plates left, TP right); the four 1.5 µm res_high_po gate resistors side by side
on the axis (RP1 RN1 RN2 RP2); the damping switch XDMP (W=40 nf=10) as two 5-finger halves
mirrored about the axis, each net on 6 of the 12 diffusion columns, dummies at the ends; ports
TP TN (met4), VBN VBP VDD VSS (met3 trunks), TAIL and DAMP (met2) labelled in the top cell.
TP/TN/TAIL stay 1.2 µm wide (the pairs now carry the 3.2 mA tail), VDD/VSS 0.8 µm. Failures met,
with cause and fix:

- Pairs, m3.6 / met3.6 (KLayout 2, Magic 6): with the preset-switch row gone, VBN and VBP each
  had one track, so their met3 trunk shrank to the via box (0.4 × 0.4 µm, under 0.24 µm²).
  Fix: a one-track trunk is drawn 1.0 µm long.
- Pairs, MIM area: four 24 µm MIMs in one row, as the first drawing had them, made the block
  103.40 × 77.41 µm (8004 µm²) around a 27 µm device row. Fix: the 2 × 2 block, the CP tabs
  dropping between CN1 and CN2 to their tracks.
- Pairs, capm.11 (Magic only, 16 places): in the first 2 × 2 version the CP tabs ran 0.6 µm
  from the CN capm (unrelated met3 must be 1.34 µm from capm). Fix: the CN row starts 2.2 µm
  further from the axis than the CP row (tabs 1.4 µm from the CN capm); 54.80 × 103.41 µm.
- Pairs, TP/TN balance: the channels first ran TP TN TAIL VSS (nfet), TP TN VDD (pfet) and
  TP TN VSS (damping), so TN lay beside TAIL, VDD and VSS tracks and TP beside none of them:
  extracted TN to VDD/TAIL/VSS 70.0 fF against TP 60.3 fF. Fix: TAIL and VDD between TP and TN
  (TP TAIL TN, TP VDD TN), and the dummies tied down to the p-tap rail below, so no VSS track
  lies beside one of them: 65.9 against 63.0 fF (the final run below); TP to the gates 55.3 / 51.3 fF,
  TN 54.4 / 52.0 fF.
- Pairs bench, bias: a plain `ngspice -b` deck (the kit's tt header, 27 C, 1.8 V) found a 3.2 mA
  tail at VBN 1.084 V, but under `signoff sim` the bench at 1.085 V gave 2.83 mA at tt. The
  deck signoff wrote (run.sp with its cells.spice), copied and run with plain ngspice, again
  gave 3.22 mA; the cause of the 13 % difference was not traced. The bench's VBN/VBP are taken
  from a sweep under `signoff sim ... --corner tt --schematic --samples 0 --at vbn=1.092,1.094,1.096
  --at vbpd=0.98,1.00,1.02`: VBN 1.095 V (tail 3.196 mA), VBP = VDD - 0.99 V (pfet current
  3.215 mA, CM source 0.02 mA).

Figures (`signoff run signoff/gamlo_pairs.toml -j 2`, extracted with parasitics = "c", deck
bench/pairs_gm.sp; schematic from `signoff sim signoff/gamlo_pairs.toml pairs --corner
tt,ss_hot,ss_cold,ff_cold --schematic --samples 0`). DRC: KLayout and Magic decks no errors;
LVS: 13 devices and 8 ports match.

| Figure | tt | ss_hot | ss_cold | ff_cold | Row |
|---|---|---|---|---|---|
| -G at 2.2 GHz, mS (schematic) | 11.10 (11.29) | 9.54 (9.87) | 6.24 (6.55) | 14.60 (14.67) | >= 9, missed at ss_cold |
| tail at the bench's fixed bias, mA | 3.20 | 2.49 | 1.27 | 5.26 | - |
| C across TP/TN, fF (schematic) | 251 (178) | 261 (189) | 262 (190) | 232 (159) | - |

Area 54.80 × 101.01 µm = 5535 µm²; wiring capacitance (gamlo_pairs.wiring_fF) 519 fF. The row's limit stays 9 mS by
the same derivation as before (twice the 4.5 mS loss of the tank without the pairs at 2.2 GHz):
the coil, the banks and the buffer are the netlists it was derived on. The miss at ss_cold is
the bench's fixed tt bias (1.27 mA tail there), not the drawing; the schematic misses too.
The drawn pairs add 73 fF across TP/TN at tt over the schematic (251 against 178 fF), against
the 0.13 pF that f_hi's 2 % margin at ss_cold allowed the whole re-size: the oscillator's f_hi
on the drawn pairs was not run.

### Bias network drawn (layout/gamlo_bias.py)

layout/gamlo_bias.py draws netlist/gamlo_bias.spice as it stands on main (commit 910287e): every
device's size and nets in one table (DEVICES) at the top, the rows by function in ROWS, the
sequencer's n and p devices in shared columns, folded resistors as equal series pieces, the
eight MIMs (all with VSS on the bottom plate) in a row at the bottom (XCT under MT, XCF, XCCT)
and one at the top (sequencer capacitors, XCCC) on one met3 plate each. Wiring is the block's own
plan: a met2 channel above and below each row, one met1 drop per terminal, a met3 trunk for each
net that meets more than one channel, VDD and VSS trunks at both edges, tap rails along each
device row. res_hpo in sky130_draw.py now takes a width (XRG and XRRNB are 1.41 µm), and via14
stacks met1 to met4. Ports and TG, TGR, VTREF, OCM, PST and DQ are labelled in the top cell; the
extracted netlist keeps them (tg, tgr, vtref, ...), and the tune bench's v(xdut.xbias.tg) and
v(xdut.xbias.vtref) resolve by those names.

Failures met, with cause and fix:

- First DRC/LVS (nwell.1, diff/tap.11, nwell.4, LU.2, LU.3; LVS: bodies on untied wells): the
  rails passed the row's kind to Drawer.tap, whose kind is the tap's, so n rows got an n-tap in
  an n-well and p rows a p-tap. Fix: a p-tap (VSS) along an n row, an n-tap (VDD) along a p row.
- m1.2 (1 place): two terminals of one net in neighbouring columns (0.44 µm apart) each had a
  0.32 µm via box, 0.12 µm apart. Fix: one met1 box over both vias.
- Folded timing resistors: XRDP and XRDD folded into 8 µm pieces read about 9 % high (the kit
  model gives each piece a head resistance of about 0.7 kΩ and 0.25 µm more body), which
  lengthens the preset and damping pulses. Fix: both drawn whole (32 and 34 µm, one piece);
  XRD2 (16 pieces), XRF (10), XRD (3) and XRZC (6) keep about 1.5-2.5 % more resistance.
- Sequencer wiring: with the sequencer's n devices in a row after the loop devices and its p
  devices in a row of their own, each gate's nodes ran 30-40 µm and its RC nodes (END, ENP,
  ENQ, END2) 42-47 fF of wiring. Fix: the n and p device of each gate in one column, the RC
  resistors next to their capacitors: END 36 fF, ENP 32 fF, ENQ 33 fF, END2 36 fF, PS 32 fF,
  PSTB 38 fF, PST 40 fF in the committed version.
- Loop CM phase margin on the drawn bias (the first floorplan): the whole-circuit loops bench
  at tt gave pm_cm 37.8° against 59.9° on the schematic. With the drawn netlist's wiring
  capacitors removed (an .ac-only copy of the run, loops_post.py) it read 59.1°; removing only
  those on OCM gave 48.3°, on CT/CTD 44.4°, on VBP and the replica 43.2°. Cause: XRZC (130 kΩ)
  sits at OCM, the amplifier's high-impedance output, so OCM's wiring makes a pole at
  1/(2π·130 kΩ·C): about 60 MHz for 20 fF, against a 62 MHz crossover. Fixes tried, each with
  DRC and LVS clean: the dividers beside the amplifier (41.8°); XRZC and the replica beside it,
  XRZC drawn from its OCM end (41.1°, OCM 19.7 fF); the amplifier at the rows' left end under
  its dividers, MC1, MC2, MCT and MCM drawn with the gate bar above so that CTD, VCMR and OCM
  meet the channel next to the dividers (40.6°, OCM 20 fF, CTD 8.8 fF, VCMR 7.4 fF, the
  committed version). OCM must still cross the amplifier's p row (MCM's gate in the n row,
  XRZC above the p row), and about 3.5 fF of it is MCM's own gate bar beside its drain:
  about 20 fF is this row style's floor. Not closed by the layout: loop CM as drawn needs OCM's
  parasitic below about 5 fF, or a compensation that tolerates 20 fF there (a smaller zero
  resistor on a larger XCCC); for the lead.
- Bias bench, CT hold: with CT on a 1 kΩ / 1 kΩ divider the stand-in's pfet/nfet imbalance
  dragged CT to 0.43 V after the clamp's release, and the pair nfets and MT into triode, so the
  figure timed the stand-in's CT rather than the bias (29 against 8.1 ns, tt schematic, an
  early plain-ngspice run without the setting below). Fix: 50 Ω / 50 Ω.
- Plain ngspice against signoff: a copy of signoff's own run folder (run.sp and cells.spice)
  run with `ngspice -b` gave t_settle 8.2 ns at tt on the schematic where signoff gave 12.75 ns.
  signoff's run.log reads "Compatibility modes selected: hs a"; with `set ngbehavior=hsa` in a
  .spiceinit beside the copy it gives 12.75 ns too. This is likely the unexplained 13 % of the
  pairs bench above; scratch decks compared with signoff runs need the same setting.

Figures. DRC: KLayout and Magic decks no errors; LVS matches (devices and the 10 ports);
`signoff run signoff/gamlo_bias.toml` on the layout committed with these notes: area
87.40 × 229.60 µm = 20067 µm², wiring capacitance (gamlo_bias.wiring_fF) 1650 fF (TAIL 219 fF,
TG 157 fF, VBN 102 fF, OCM 20 fF). The own row, bias_settle (bench/bias_settle.sp: last time the
tail current through a stand-in core at DC is outside 2 % of its final value, from EN's 50 %
point; limit 12 ns, the architecture's "bias arrives within 12 ns"); the schematic from
`signoff sim signoff/gamlo_bias.toml bias --corner tt,ss_hot,ss_cold,ff_cold --schematic
--samples 0`:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| t_settle_ns, drawn (schematic) | 30.7 (11.1) | 47.0 (24.6) | 55.9 (54.2) | 11.9 (16.4) |
| tail current error 12 ns after EN, % (schematic) | +8.5 (−1.5) | +21.1 (+2.2) | −15.9 (−20.8) | −2.0 (−8.1) |
| TAIL within 10 mV of VTREF, ns (schematic) | 53.8 (50.8) | 72.2 (70.7) | 54.9 (53.9) | 35.3 (35.7) |
| final tail current, mA (schematic) | 3.09 (3.09) | 3.01 (3.02) | 3.06 (3.07) | 3.16 (3.13) |

The row misses at tt, ss_hot and ss_cold on the drawn bias (met at ff_cold), and at ss_hot,
ss_cold and ff_cold on the schematic; it stands in signoff/pending. The circuit was not changed.
The bench integrates with Gear: under the trapezoidal rule the current through the bench's
0 V source rang from step to step (+0.7 % and +2.0 % on alternate points at ff_cold, 10-50 ns),
which moved the figure by up to 40 ns (ff_cold on the committed layout: 51.7 ns
trapezoidal, 11.9 ns Gear). What the drawn bias
adds (scratch copies of the same run folders, re-run with the nets saved and ngbehavior=hsa):

- The RC delays run late (times after EN's 50 % point, tt / ss_hot / ss_cold / ff_cold): the
  preset PS ends at 8.6 / 11.4 / 10.8 / 6.4 ns against 7.4 / 9.9 / 9.1 / 5.5 ns on the
  schematic, the damping pulse DAMP at 9.2 / 12.2 / 11.5 / 6.9 against 7.9 / 10.6 / 9.6 /
  5.8 ns, and the filter release at 256 / 342 / 298 / 189 against 228 / 308 / 266 / 166 ns:
  the wiring of the RC nodes and of the small gates, and the folded XRD2's heads. With the
  seed 12 ns after EN, the damping now ends 2.8 ns before it at tt, 0.5 ns before it at
  ss_cold and 0.2 ns after it at ss_hot.
- The glitch at the preset's end (the sink boost opens on PS one inverter before the source
  boost on PSTB) peaks TGR at 56 / 98 / 104 / 22 mV over its final value on the drawn bias
  against 32 / 65 / 63 / 0 mV on the schematic, and TG, which XSBYP still ties to TGR, at
  +15 / +14 / −10 / +4 mV against +3 / +4 / −14 / −3 mV; with MT's 12.5 /V that is the tail's
  +8 to +21 % at 12 ns, which takes 20-40 ns to come back within 2 %. TAIL reaches VTREF
  (10 mV) only after 35-72 ns on both netlists (loop T).

Whole-circuit trial (signoff/gamlo.toml with gamlo_bias's layout key set, not committed; the
other blocks on their schematics): `signoff sim signoff/gamlo.toml loops --corner tt --samples 0`
ran on the extracted bias of the committed layout: pm_cm 40.6° (.ac at the start state; 50.6°
oscillating), crossover 47.5 MHz, against 59.9° (67.8° oscillating) and 61.7 MHz on the
schematic run the same way; pm_tail 72.2° (72.3° on the schematic); cm_range 27.48 µA/V (the
same). pm_cm misses the 45° limit on the drawn bias (see the loop CM item above). The same
trial of `signoff sim signoff/gamlo.toml tune --corner tt --samples 0` did not finish: the
lowest-code record took 15.5 min (5.7 min on the schematic), and the bench's 30-minute limit
ended the run in the highest-code record, so it gave no figure. The extracted bias holds 364
devices (each finger of a multi-finger device apart; 129 on the schematic) and about 870
wiring capacitors. The schematic run at tt (the same command with --schematic) gave f_lo
2.1705 GHz, f_hi 2.7728 GHz, amplitude 1.012 V, fine step 69.8 kHz, ct_err 21.2 mV, ct_dip
127 mV, filter residual 0.25 %, seed 1.02 mV, t90 and env_min refused (the ringing before the
seed, as in signoff/pending). dco and the corners were not run on the drawn bias.

## Integration of the second cut (tune, loops, start and dco runs named below, schematic)

The second cut of the start state (section above), the tune bench and meter for the revised start
state, and the drawn pairs and coarse bank were merged on main. Runs are `signoff sim` on the
commit named, one corner a run, schematic.

- **Range re-centred for the wider pairs.** The pairs add 0.12 pF; the fixed MIM went from 25.3 to
  24.2 µm (commit "Re-centre the tank for the wider pairs"). dco at tt: NOM 2.4398 GHz (0.18 MHz
  from 2.44 GHz), idd 4.675 mA, buffer output 1.057 V. tune on commit 94513a2: f_lo 2.171 / 2.050 /
  2.068 / 2.303 GHz and f_hi 2.773 / 2.647 / 2.643 / 2.912 GHz (tt / ss_hot / ss_cold / ff_cold):
  f_lo has 2.4 % margin at ff_cold and f_hi 4.9 % at ss_cold.
- **Filter residual fixed by a later release.** With the release at about 155 ns the residual read
  0.58–0.68 % at tt and 1.0–1.3 % at ss_cold; a 2 pF larger filter capacitor (40 µm MIM) gave
  0.50 % at tt and 1.29 % at ss_cold. Releasing at about 225 ns (XRD2 620 kΩ), once TAIL and the
  tank CM have settled, and moving the tune record's final window to 400–450 ns, gives 0.25 / 0.18 /
  0.41 / 0.37 % (commit 94513a2).
- **The tank rings before the seed (attempts 1–3).** Between the damping switch's release (about
  8 ns after EN at tt, 10.5 ns at ss_hot, earlier at ff_cold) and the seed (12 ns after EN) the core
  has gain while the bias and the tank CM still move, and any asymmetry turns that motion into a
  differential kick that grows. Attempt 1 (second cut): the damping switch itself; the tank still
  rang at 0.29 mV (tt) and 0.82 mV (ff_cold) in the ns before a 0.9 mV seed. Attempt 2: a TN dummy
  for the fine bank's single bit-0 unit alone made tt worse (0.66 mV), and a wider CT clamp nfet
  worse again (0.87 mV, 30.6 mV at the highest code): the damping switch, drawn as one device, had
  1.2 µm² more junction on TN, which the fine unit on TP had partly cancelled. Attempt 3: the fine
  dummy with the damping switch in two mirrored halves (as the layout draws it): quiet at tt's
  lowest code, 0.19 mV at its highest code (21 % of the seed), and 1.4–13 mV under the five mismatch
  samples at tt, where device mismatch converts the same motion (commit 94513a2). The meter refuses
  env_min and t90 there, so t90 at tt and ff_cold, t90_mc, env_min and env_min_mc stand in
  signoff/pending. The cure needs the damping to last until the bias is static and to end just before
  the seed at every corner and sample, which an RC delay with a 6.5–10.5 ns spread cannot give; a
  release timed from the bias itself (TAIL reaching VTREF) is the next attempt. The earlier pass of
  t90_mc (commit d1c509b) was measured by a meter that did not see a start from round-off (R12).
- **Growth against the injected seed.** With the tank ringing before the seed, the meter took the
  ringing as the seed and refused the frequency too ("growth 33 dB over 22 mV"). R8 asks for 40 dB
  of growth over the seed the bench injects, so the frequency windows now check growth against
  the injected charge over the probed tank capacitance; the start figures stay refused.
- **Seed size.** At 0.9 mV on the probed tank the record showed 1.13 mV at ss_hot (the pairs on
  change the tank's capacitance); the seed is now 0.75 mV on the probed tank.
- **Loops.** loops on the merged circuit (before commit 94513a2): pm_cm 59.9 / 69.0 / 61.0 /
  58.2° and pm_tail 72.2 / 71.9 / 72.1 / 71.8° (tt / ss_hot / ss_cold / ff_cold): both met at every
  corner, pm_tail at ff_cold up from 37.4°. cm_slope_min 27.5 / 28.2 / 20.5 / 24.6 µA/V.
- **Start margin.** start on the same circuit: 2.07 / 1.82 / 2.14 / 2.26, growth τ 0.81 / 1.14 /
  0.80 / 0.61 ns. ss_hot misses 2 (attempts: the second cut's widths and currents, above).
- **Tank CM.** ct_err 21.2 / 28.7 / 21.9 / 15.9 mV is met at the corners, but sample 4 at tt reads
  41.1 mV; ct_dip is 98–144 mV at every corner (the class-C transition near 42 ns moves CT faster
  than the proportional CM loop corrects). Both stand in signoff/pending.
- **Phase noise.** dco at tt on the merged circuit: −102.4 dBc/Hz (.noise-based estimate; limit
  −108), up from −95.7: VBP's pushing fell to −224 MHz/V at 21 nV/√Hz (−108.3 dBc/Hz), and the tail
  gate now leads (−104.8 dBc/Hz), then VBN (−110.6). Still pending.

## Crossings (make crossings, commit 284c880, schematic)

doc/crossings.md holds every figure (generated). Where the circuit misses at a crossing:

- **pm_tail 44.1° at x_ff_rc_high** (ff, 1.89 V, −20 C, res and cap high; limit 45): loop T in the
  oscillating state rings more with fast devices and a slow, large tank; 69.6–71.4° at the other
  crossings. Not mended yet; listed in signoff/pending (key crossings).
- **Filter residual 0.55 % at x_ss_cold_rc_typ and 0.61 % at x_ss_rc_low** (limit 0.5): with
  typical or low resistors the RC delay releases the filter earlier than at ss_cold, so TAIL still
  moves after the release; the meter refuses amp and t90 there. A release timed from the bias
  itself, not from an RC, would serve both this and the ringing before the seed.
- **Ringing before the seed at x_ff_hot_lowv** (0.77 mV at the highest code): t90 and env_min
  refused, as at tt and ff_cold.
- ct_dip 103–141 mV and seed_mv up to 1.23 mV, as at the corners.
- Met at every crossing: f_lo (at most 2.289 GHz), f_hi (at least 2.670 GHz), fine step
  (31.4–91.3 kHz), pm_cm (at least 55.8°), ct_err (at most 24.4 mV), cm_range (at least
  20.5 µA/V); t90 44.5 ns and amplitude 0.98 V at x_ff_rc_high.

## dco bench: the tank probe saw the pairs on (signoff run on commit 284c880)

The dco post refused ff_cold and mismatch samples 3 and 5 at tt: "tank .noise gives Rp = 23 Ω
against 35 Ω from .ac". The tank probe runs with EN low and CT held at VDD/2; the second cut parks
VBN at VDD in sleep, so the pair nfets were on across the tank (gate at VDD, drains at 0.9 V), a
channel resistance whose noise is not a resistor's. The probe now also pulls VBN to 0 V through
100 Ω (open in the transient and the bias .noise), so the pairs are off as the probe assumes.
Sample 1 was refused for growth of 39.8 dB over the 12.9 mV the record showed at the seed's time
(the tank rang before the seed); dco_post now checks growth against the injected seed from
dco_seed.dat, as tune_post does.
After the mend, `signoff sim signoff/gamlo.toml dco --corner tt` (nominal and five samples) gives
idd 4.516–4.920 mA (met) and pn −103.9 to −99.4 dBc/Hz (.noise-based estimate, missed); ss_hot is
still refused for drift (+1.08 %), and ff_cold still reads Rp 25.7 Ω by .noise against 34.0 Ω by
.ac with VBN held low, so another element conducts across the tank in that probe at ff_cold: not
found yet (main_all stays pending).

## Start state, third cut: a ramp-timed damping release (attempt 4 at the ringing before the seed)

Scratch start-window decks (/work/runs/S/mk.sh: the top with every block as transistors, both code
ends, 0.75 mV seed at 14 ns, 15.5-35 ns records, one ngspice thread; mismatch sample k is the tt
header with MC_MM_SWITCH=1 and seed=k, as signoff writes it), schematic. "Ringing" below is half
the peak-to-peak of v(TP) − v(TN) in the ns before the seed.

- **What rang.** On main (commit 910287e) the damping ended 4 ns (tt) to 6 ns (ff_cold) before the
  seed, where the growth τ is 1.07 ns (tt) and 0.64 ns (ff_cold): any residue grew 40× (tt) to
  13000× (ff_cold) before the seed. Under mismatch the tank also rang *while damped* and grew
  (sample 4: 0.12 mV at 8 ns, 0.81 mV at 12.5 ns with the damping on): at VDD/2 on its source the
  40 µm damping nfet has about 0.25 V of overdrive (body effect), too little against the pairs'
  negative conductance. The preset's end (CT clamp, VBN and VBP switches opening) is a CM step
  that mismatch turns into a 0.1-0.35 mV differential kick.
- **Release from a ramp, not an RC.** Both the preset pulse and the damping pulse now end when a
  ramp crosses an inverter's threshold: 160 µA from PD (IBIAS mirrored) into a pfet MOS capacitor
  held in inversion over the whole ramp. t = C·(VDD/2)/I holds no resistor, and the gate oxide
  moves less over the corners than the MIM (±11.5 %). A MIM on the ramp first gave the damping's
  end 10.4-13.3 ns after EN over the corners (ss 12 % slow, ff 16 % fast: the MIM corner); the
  MOS capacitor gives 10.5-11.5 ns. The first 4 µm current source moved the end by ±0.5 ns under
  mismatch; most of that is the IBIAS diode's own mismatch (W = 4, L = 0.5, kept small so that
  IBIAS arrives fast), which the 16 µm source does not remove: ±0.4 ns remains at tt.
- **Damping strong enough.** 120 µm of standard nfet (two 60 µm halves) damps the tank with
  τ ≈ 1.4 ns only (sample 2: 0.34 mV after the preset's end, 0.06 mV at the release); 240 µm
  slowed the gate and costs more tank capacitance; the low-Vt nfet (nfet_01v8_lvt) at 120 µm has
  about 0.2 V more overdrive at the same capacitance and leaves at most 0.025 mV at the release.
- **A slow release edge.** A fast DAMP edge (W = 4 µm pull-down) left 0.1-0.3 mV of ringing at
  the release under mismatch (the two halves' channel charges differ); a weak pull-down (about
  40 µA) lets the switch keep the two sides equal while its channel empties: 0.01-0.05 mV.
- **Result (scratch decks, final netlists).** Ringing in the ns before the seed: at most 0.0001 mV
  at the four corners (both codes) and 0.004-0.025 mV over the five mismatch samples at tt (both
  codes), against 0.19 mV (tt), 1.3 mV (ff_cold) and 1.4-13 mV (samples) before. The damping's
  switch is off (DAMP below 1.5 V) 10.5-11.8 ns after EN over corners and samples, 0.2 ns or more
  before the seed.
- **Meter: a static offset is no ring.** Under mismatch the pairs' current imbalance through the
  coil's 3 Ω leaves a static differential offset of 0.02-0.16 mV across the tank. The meter took
  the largest |v| in the ns before the seed as ringing, and the offset alone would have failed the
  10 % check. tune_post now reads the ringing before the seed, and the seed itself, as half the
  peak-to-peak (meas/waveform.py ring_amplitude); tests/test_post.py has a record with a 0.3 mV
  offset and no ring (passes) and one with the same offset over a growing ring (still refused).
- **Seed size.** With gain at the seed's time the record shows the seed grown over the meter's
  0.5 ns window: 0.75 mV on the probed tank read 0.96 mV at tt and about 1.3 mV at ff_cold
  (scratch). The seed is now 0.5 mV on the probed tank in tune and dco.

### The drawn bias follows the third cut of the start state

The third cut (section "Start state, third cut" above) replaced XRDP/XCDP and XRDD/XCDD by the two
ramps (XMRPP, XRPR, XCDP and XMRQ, XRQR, XCDD, the MOS capacitors at nf = 8 so that their fingers
stay under 7 µm) and made XQI2_n a weak pull-down (W = 0.42, L = 1). layout/gamlo_bias.py takes
them as table edits: each ramp's reset nfet under its source pfet in the sequencer's columns, the
two MOS capacitors in a p row of their own above the sequencer, the two RC delays gone from the
resistor row and the MIM row. `signoff run signoff/gamlo_bias.toml` on that layout: DRC no
errors in both decks, LVS match, area 87.40 × 238.36 µm = 20833 µm², wiring 1749 fF. The
bias_settle row still misses (64 ns at ss_cold); its stand-in damping switch now follows the
pairs (120 µm low-Vt).

Not done: the whole-circuit benches of signoff/gamlo.toml still take the bias network's
schematic. On the extracted bias one tune record took 15.5 min against 5.7 min on the schematic
at tt (364 devices against 129, about 870 wiring capacitors), so a tune run passes the bench's
30-minute limit and the whole configuration would not fit CI's 45 minutes; and loop CM's margin
on the drawn bias is 40.6° at tt (limit 45°). Both stand in signoff/pending (key layout).

## Loop CM through the class-C transition (CM helper, schematic)

All figures are from the schematic. "Scratch" figures come from short decks in the CM helper's run
folder (`cm6/mk.sh`: the tune bench's stimulus, 0–150 ns, one code, fixed seed charge 2.0 fC
lowest code and 1.24 fC highest; the CT excursion is the cycle-mean |CT − VDD/2| after 42 ns, and
"final" is the mean over 120–150 ns, before the filter's release, so it is not the tune bench's
ct_err) and from a start-state .ac of loop CM (`cm6/mkac.sh`: the loops bench's Tian probe at its
operating point). Figures of record are `signoff sim signoff/gamlo.toml tune|loops --corner C
--samples 0` runs, named below by their output folder under `cm6/so/`.

**Cause found.** The first cut left CT 98–144 mV low after 40 ns for two reasons; neither was loop
speed.
- *The preset of OCM was lost.* XSOCn/XSOCp preset OCM to VBN, but the 0.5 pF compensation
  capacitor behind 130 kΩ stayed at the 0 V that sleep leaves it at, so after the preset OCM fell
  back to 0.35 V (tt, 14 ns) and climbed for about 30 ns, and CT fell meanwhile (scratch `b0`: CT
  0.829 V at 30 ns and 0.773 V at 42 ns at tt).
- *OCM ran into the amplifier's ceiling.* The class-C state needs more replica current than the
  class-A start: OCM settled at 1.03–1.07 V (tt, ss_hot, lowest code, 4/96 correction device),
  where the pfet input device on CTD leaves saturation (OCM ≤ CTD + |VTP|, about 1.05 V at tt),
  so the gain collapsed and CT recovered only slowly (scratch `b0`: cycle mean 0.779 V at 42 ns,
  0.862 V at 150 ns at tt). The same loss of gain left ct_err 16–29 mV at the corners and 41 mV in
  sample 4.

**Attempts.**
1. *Preset the capacitor with OCM* (XSOCZ, an nfet bypass of the compensation resistor during
   PST; scratch `v1`). CT excursion 38 / 50 mV (tt / ss_hot lowest code), 19 mV at tt's highest
   code; final −21 / −33 mV. Held, but OCM still at 1.03–1.06 V, so the error stays.
2. *Larger correction device* (XMCM 8/96, 12/96; scratch `v2`, `v3`): OCM in class C 0.98 /
   0.96 V (tt), CT excursion 29 / 26 mV at tt, 35 / 30 mV at ss_hot; final −13 to −23 mV.
3. *Mirror load L = 2 W = 2 with 16/96* (scratch `v5`: the mirror's diode higher, so less error
   holds OCM up): excursion 7–39 mV over the four corners and both code ends, 16 mV in sample 4,
   final within ±7 mV. **Failed the loops bench**: pm_cm 28.8° (ss_cold) and 29.3° (ff_cold) at
   61–79 MHz (run `loops_v5`): with 16/96 the correction device's gate on the 130 kΩ puts a pole
   near 50 MHz.
4. *Compensation re-done for 16/96* (scratch .ac at tt): 60 kΩ / 1.1 pF 67°, 40 kΩ / 1.6 pF
   91°, 40 kΩ / 0.5 pF 83°, 40 kΩ / 0.25 pF 72°, 80 kΩ / 0.72 pF 51°. The 1.6 pF network was too
   slow for the transition (excursion 59 / 83 / 114 mV at tt / ss_hot / ss_cold); 40 kΩ / 0.5 pF
   kept it at 16–37 mV (ss_cold, ss_hot, sample 4). With the mirror at L = 1 W = 2 (commit
   3503428) the tune runs held both ct rows at every corner: ct_dip 40.5 / 47.1 / 30.1 / 25.1 mV and
   ct_err 5.2 / 6.3 / 8.8 / 3.8 mV (tt / ss_hot / ss_cold / ff_cold; runs `tune_v6_*`); loops
   pm_cm 73.3 / 72.7 / 73.3° (tt / ss_cold / ff_cold; run `loops_v6all`). **Failed**: (a) at
   ss_hot the loops post refuses loop T's oscillating step ("VBN has not settled by the record's
   end"): after the TAIL step VBN drifts back by about 1.5 µV/ns to the end of the window, a slow
   common mode of the two loops that 40 kΩ / 0.25 pF did not remove either (run `loops_v6B`);
   (b) the start kicks the tank before the seed: with OCM preset to VBN a 16/96 device makes the
   replica about 3× too strong for a few ns after the preset, so seed_mv reads 36.9 mV at ff_cold
   (was 3.67 mV) and 1.009 mV at ss_hot (was 0.94 mV, limit 1; runs `tune_v6_ff_cold`,
   `tune_v6_ss_hot`).
5. *Correction device on VSS instead of TAIL* (scratch `v9`, 16/96): .ac 53°, final +21 mV.
   Not adopted.
6. *OCM left to the amplifier during the preset* (XSOCn/XSOCp removed, scratch `v11`): OCM sat at
   0.25–0.3 V after the preset, and CT fell 128–161 mV. Not adopted; the preset to VBN stays.
7. **Adopted (commits 98890f2, 3a40bc2): 8/96 correction device, mirror load L = 1 W = 2, 80 kΩ
   with the 0.5 pF, the capacitor preset by XSOCZ.** Start-state .ac 68.5° (ss_hot), 65.9° (tt).
   Scratch excursion 33.5 mV (ss_hot) and 42.3 mV (ss_cold), lowest code. loops at ss_hot (run
   `loops_v10`): pm_cm 70.4°, pm_tail 61.2°, cm_slope_min 28.3 µA/V. The pre-seed kick at
   ff_cold's highest code (differential amplitude over 12–14 ns, scratch 30 ns decks): 42 mV on
   the first cut, 362 mV with this circuit, 39 mV with OCM not preset (attempt 6).

   Figures of record for this circuit (runs `tune_v10_<corner>`, `loops_v10` at ss_hot,
   `loops_v10b` at tt, ss_cold, ff_cold; commit 98890f2, schematic):

   | | tt | ss_hot | ss_cold | ff_cold |
   |---|---|---|---|---|
   | ct_dip lo / hi (mV) | 32.4 / 14.2 | 41.4 / 25.5 | 49.1 / 27.6 | 19.7 (worse code) |
   | ct_err lo / hi (mV) | 7.9 / 6.0 | 10.4 / 7.7 | 11.1 / 9.3 | 5.4 (worse code) |
   | pm_cm (°) | 65.3 | 70.4 | 62.7 | 64.1 |
   | pm_tail (°) | 72.9 | 61.2 | 70.8 | 71.9 |
   | cm_slope_min (µA/V) | 27.6 | 28.3 | 20.7 | 24.8 |
   | amp (V) | 1.018 | 0.840 | 0.937 | 1.184 |
   | t90 (ns) | refused (rings before the seed, as before) | 25.3 | 22.1 | refused (as before) |
   | fine step (kHz) | 71.2 | 69.7 | 26.7 | 74.3 |
   | filter_residual (%) | 0.105 | 0.307 | 0.078 | 0.167 |
   | seed_mv (mV) | 1.023 (was 1.02) | 0.959 (was 0.94) | 0.813 (was 0.82) | **34.7 (was 3.67)** |

   idd and phase noise were not run on this circuit (the dco bench was not run).
   **Still missed.** (a) Under mismatch (scratch 150 ns decks, tt, lowest code; the tune bench
   was not run with samples): samples 1, 2, 4, 5 read excursions of 9.7, 22.3, 29.5, 19.1 mV,
   but sample 3 reads 61.5 mV at 42 ns and −39.4 mV over 420–450 ns (scratch 450 ns deck): OCM
   sits at 0.98 V there, at the amplifier's ceiling again, so that sample's offset (input pair
   and dividers, times 3.5 through the 2/7 divider) is not corrected. (b) The start kick at
   ff_cold: OCM preset to VBN is the class-A balance only for a 4/96 device, so at 8/96 the
   replica is too strong for the few ns after the preset and the tank rings before the seed
   (seed_mv 34.7 mV, was 3.67 mV; t90 and env_min at ff_cold were already refused for ringing
   before the seed). Next: preset OCM to the class-A balance of the wider device (a tap below
   VBN), which also lets 16/96 back in for the mismatch headroom, then re-check loop T's
   settling at ss_hot.

**Loops bench: a step leaked across the windows.** Loop T's window ends at t_ct, where the CT step
started; the carrier cycle that straddled t_ct carried the CT step into loop T's last cycle mean
(TAIL +90 µV against a 2.2 mV response at ss_hot, run `loops_v6`; +65 µV at tt, run
`loops_v5c4`), which the post read as unsettled. The first cut passed only because its cycle grid
happened to fall short of 150 ns. The CT step now starts 1 ns after t_ct (bench/loops.sp); both
windows and the meter are unchanged.

**Worst imbalance found.** The CM correction must move between the class-A start and the class-C
state. With the first cut's 4/96 device that is OCM from VBN (the preset, the class-A balance)
to at least VBN + 0.12 V (tt, lowest code, class C, scratch `b0` at 150 ns) and VBN + 0.10 V
(ss_hot), "at least" because OCM sat at the ceiling there; at ss_cold, where the start is
slowest, OCM sits at 1.3–1.4 V (its ceiling) until about 25 ns while CT recovers from
0.42–0.49 V at 14 ns (scratch `v3`, `v5`, `v11`). At the highest code the class-C state needs
the other sign (OCM 0.08 V below VBN at tt, scratch `b0`). Under mismatch the largest excursion in the scratch decks was
sample 3 at tt with the adopted circuit (above); with attempt 4's 16/96 circuit, sample 4 read
37 mV.

## Whole circuit on the drawn pairs and coarse bank

signoff/gamlo.toml now gives gamlo_pairs and gamlo_coarse their layout keys (build/gds/*.gds,
the ports of their own configurations, parasitics = "c"), so every bench of gamlo runs on the two
extracted blocks; the bias network, the medium and fine banks and the buffer are still schematics,
and the top level's estimated rail loads (40 fF a side on TP/TN, 10 fF on the outputs) stay in
netlist/gamlo_dco.spice until the top level is drawn. `make signoff` (and so `.ci/run`, through
`make test`) builds the GDS before `signoff run`. Every run below is `signoff sim signoff/gamlo.toml
BENCH --corner C --samples 0 -j 1` on the commit named, "extracted pairs and coarse, other blocks
schematic" unless it says schematic; no mismatch sample was run. The schematic figures compared are
the README's (commit 284c880, fixed MIM 24.2 µm) unless named otherwise.

**Start bench without device parameters.** bench/start.sp read the pairs' gm from
@m.xdut.xpairs.xmn1...[gm], which the extracted netlist does not have (its devices are renumbered
fingers). It now measures each pair device's transconductance in four more .ac runs: TP/TN (tied by
the forcing source at 0 V ac), TAIL, VBN, VBP and VDD held at ac ground by 1 F (1 aF, nothing, in
the first run, and open in the operating point), one gate driven by an ac current, and the current
that the TP/TN ground returns read through a 0 V source; gm_i = Re(i / v_gate). G_neg, G_loss
(the pairs' output conductance included), start_margin and growth τ are then formed from the first
run's gate voltages as before. The gate nets gn1, gn2, gp1, gp2 are labelled in the drawn pairs, so
the probes resolve and no label was added. Check on the schematic at tt (commit b88b296, fixed MIM
24.2 µm): the old bench 2.071 (G_neg 12.773, G_loss 6.168 mS), the new 2.119 (12.508, 5.903 mS);
f0 2.1534 GHz, the dividers 0.890 / 0.916, C 2.683 pF and τ 0.812 ns are the same. The measured gm is
18.63 mS (nfet) and 9.21 mS (pfet) against the model's 18.93 and 9.50 mS, the same from 1 MHz to
10 GHz, so it is not a frequency effect: it fits a series resistance outside the intrinsic device
(0.85 Ω on the nfet, 3.3 Ω on the pfet, as the kit's diffusion sheet resistance would give); this
was not traced further. @m[gm] is the intrinsic gm, while the tank sees the terminal one: the old
figure put the 0.27 mS difference into both G_neg and G_loss. The new figure is the one the tank sees
and is adopted; it reads 2.3 % higher than the old on the same circuit.

**Drawn wiring at the old fixed MIM (24.2 µm).** tune at tt and ss_cold (commit f690cb4), dco at tt
(commit b88b296, the start bench's change only):

| Figure | tt extracted (schematic) | ss_cold extracted (schematic) |
|---|---|---|
| f_lo, GHz | 2.119 (2.171): −2.4 % | 2.023 (2.068): −2.2 % |
| f_hi, GHz | 2.635 (2.773): −5.0 % | 2.521 (2.643): −4.6 %, 0.03 % over 2.52 |
| fine step, kHz | 62.2 | 26.3 |
| amplitude, lowest / highest code, V | 0.965 / 1.358 | 0.890 / refused |
| t90, ns | refused (rings before the seed) | 24.5 (lowest); highest refused |
| seed, mV | 1.25 (ringing before it) | 0.83 |
| ct_err / ct_dip, mV | 22.0 / 115 | 22.7 / 130 |
| filter residual, % | 0.31 | 0.51 (limit 0.5) |
| NOM (dco), GHz | 2.3555, 84.5 MHz low (2.4398) | - |
| idd (dco), mA | 4.692 (4.694) | - |
| buffer output (dco), V | 1.053 (1.057) | - |
| pn at 1 MHz (dco, .noise-based estimate), dBc/Hz | −98.7 (−102.2) | - |

The drawn blocks add 0.13 pF across the tank at the lowest code, 0.15 pF at NOM and 0.18 pF at the
highest code (small-signal tank C at tt: 2.810 / 2.264 / 1.783 pF against 2.683 / 2.110 / 1.602 pF on
the schematic, scratch deck below): the pairs' 73 fF and the coarse bank's off-state coupling, which
adds most at the highest code (237 against 125 fF at code 15, section "Core layout"). At ss_cold the
residual 0.509 % refused the highest code's amplitude and t90.

**Range re-centred: fixed MIM 24.2 → 22.7 µm** (netlist/gamlo_dco.spice and bench/loops.sp, commit
5998025). The width came from a small-signal scratch deck (the start bench's forced-tank .ac at the
lowest, NOM and highest codes, W = 22.6 and 24.2 µm, every corner, extracted and schematic; not
committed), each corner's small-signal f0 scaled by its large-signal/small-signal ratio from the
runs above (from the schematic's at ff_cold and ss_hot). Predicted for 22.7 µm: NOM 7 MHz low,
f_lo at ff_cold 2.299 GHz (2.6 % margin), f_hi at ss_cold 2.630 GHz (4.4 %). f_lo at ff_cold binds:
a NOM centred within 2 MHz (22.6 µm) left it 2.4 %, and 22.7 µm keeps NOM 10 MHz inside its row. Runs
on commit 5998025:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| f_lo, GHz (limit ≤ 2.36) | 2.174 * | 2.059 * | 2.077 | 2.300 (2.56 % margin) |
| f_hi, GHz (limit ≥ 2.52) | 2.737 * | 2.625 * | 2.621 (4.0 % margin) | 2.859 |
| fine step, kHz | 68.3 * | 65.2 * | 28.3 | 71.7 |
| amplitude, lowest / highest code, V | 1.007 / 1.399 * | 0.830 / 1.267 * | 0.931 / 1.320 | 1.169 / 1.519 |
| t90, ns | refused * | refused * | 24.0 / 22.7 | refused |
| seed, mV | 2.20 * | 1.13 * | 0.84 | 161 (rings before the seed) |
| env_min, mV | refused * | refused * | 0.70 | refused |
| ct_err / ct_dip, mV | 21.6 / 113 * | 29.2 / 143 * | 22.2 / 128 | 16.3 / 94 |
| filter residual, % | 0.25 * | 0.18 * | 0.45 | 0.39 |
| start_margin (new bench; schematic, new bench) | 2.071 (2.193) | 1.816 (1.917) | 2.160 (2.282) | 2.271 (2.409) |
| growth τ, ns | 0.83 | 1.17 | 0.81 | 0.63 |
| pm_cm / pm_tail, deg | 60.7 / 72.2 | 69.2 / 72.2 | 61.7 / 71.5 | 59.1 / 71.6 |
| cm_slope_min, µA/V | 27.5 | 28.2 | 20.5 | 24.6 |

dco at tt: NOM 2.4299 GHz, nom_err 10.1 MHz (met), idd 4.694 mA, buffer output 1.055 V, t90 30.4 ns,
pn −99.0 dBc/Hz (.noise-based estimate; tank term −129.8, VBP −101.4, tail gate −104.2, VBN −108.1;
limit −108, schematic −102.2). The schematic start margins are `--schematic` runs of the new bench on
the same commit.

\* tune at tt and ss_hot on commit 5998025 timed out at the bench's 30 min (the machine's load was
13 on 8 cores) after the lowest code's record. The figures marked are from the re-runs on commit
003ae13 (the same circuit, tune and dco time-outs 60 min), which took about 28 min each; the meter
refused t90 and env_min at both for ringing before the seed (0.95 mV at tt, 0.21 mV at ss_hot).

What moved against the schematic:

- **Range.** At 24.2 µm the drawn wiring cost 4.6–5.0 % of f_hi and 2.2–2.4 % of f_lo (the earlier
  trial on the first drawings: 4.1 % and 1.7 %). At 22.7 µm f_hi at ss_cold is 2.621 GHz against the
  schematic's 2.643 and f_lo at ff_cold 2.300 against 2.303: the range is narrower (ratio 1.262 at
  ss_cold against 1.278 on the schematic), because the wiring adds more in proportion at the highest
  code.
- **Start margin.** The wiring costs 5.3–5.7 % of it at every corner (G_loss +0.28 mS at tt, dividers
  0.878 / 0.899 against 0.890 / 0.916): ss_hot 1.816 against 2 stays missed (1.917 on the schematic
  with the new bench, 1.82 on the README's with the old).
- **Ringing before the seed is worse on the drawn blocks.** In the ns before the seed the tank
  already rings at 0.67 mV (tt, lowest code, 24.2 µm) and 0.95 mV (tt, lowest, 22.7 µm), 0.21 mV at
  ss_hot's lowest code (28 % of the 0.75 mV seed; quiet on the schematic, t90 25.3 ns there), and
  13.7 and 62.9 mV at ff_cold (1.30 mV on the schematic), where the oscillation has nearly built up
  by the seed's time. The records show a kick at the damping switch's release and the tail's fall
  (7–9 ns: 35 µV at tt, 150 µV at ff_cold) that grows 20 to 90 times by 13 ns: the drawn blocks'
  TP/TN capacitance to VDD, VSS and TAIL differs by a few fF (pairs 65.9 against 63.0 fF to
  VDD/TAIL/VSS), which turns the start's CM motion (CT from 1.6 to 0.8 V) into a differential kick.
  ss_cold stays quiet (40 µV). Not mended here: the lead is changing the bias network's start timing.
- **Amplitude.** ss_hot's lowest code 0.830 V (commit 003ae13, 22.7 µm) against 0.834 V on the
  schematic at 24.2 µm: the smaller fixed MIM raises the tank's Rp and makes up for the wiring's loss
  (the earlier trial lost 7.5 % at tt at an unchanged MIM). Met (0.7 V), under the 0.85 V design
  target.
- **Phase noise** −99.0 dBc/Hz against −101.6 dBc/Hz from `--schematic` on the same circuit (dco
  at tt, commit 003ae13, 22.7 µm; NOM 2.522 GHz there): the tank term (−129.8), VBN's (−108.1 against
  −109.5) and the tail gate's (−104.2 against −103.3) barely move, but VBP's term rises from −109.5 to
  −101.4 dBc/Hz: the bias .noise reads 41.3 nV/√Hz on VBP with the drawn pairs against 21.1 nV/√Hz
  on the schematic (pushing −234 against −195 MHz/V). The drawn pairs' VBP net (the pfet gate
  resistors' end and its met3 trunk) doubles VBP's noise voltage; the cause was not traced.
- **Filter residual** at ss_cold 0.51 % at 24.2 µm and 0.45 % at 22.7 µm (0.41 % on the schematic).
- Loops, CM range, idd, buffer output and ct_err moved by less than 2 %.

Failures met, with cause and fix:

- dco at tt on commit f690cb4: "no file ../build/rtl/gamlo_ctrl_cosim.param": the fresh worktree
  had not run `make rtl`. Fix: `make rtl` (make setup), then the run on b88b296.
- First new start bench: gm read negative: i(Vsense) flows from TP into the source, so the current
  the ground returns into TP is −i. Fix: the sign.
- tune at tt and ss_hot on 5998025: time-out at 30 min (above). Fix: 60 min for tune and dco; the
  re-runs on 003ae13 finished.
- t90 and env_min at ss_hot, met on the schematic (25.3 ns), are now refused: the drawn blocks' kick
  before the seed (above). The seed row reads 2.20 mV at tt, 1.13 mV at ss_hot and 161 mV at ff_cold.

## Integration: third cut, new loop CM, extracted pairs and coarse bank (signoff run on commit 951eb9f)

`signoff run signoff/gamlo.toml` on a clean clone of commit 951eb9f (the third cut of the start
state, the loop CM of the section above, every bench on the extracted pairs and coarse bank, the
fixed MIM at 22.4 µm; the bias network and the other blocks on their schematics). Tune figures,
worse code unless named (tt / ss_hot / ss_cold / ff_cold):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| f_lo / f_hi (GHz) | 2.173 / 2.732 | 2.059 / 2.624 | 2.076 / 2.619 | 2.296 / 2.851 |
| t90 (ns) | 26.5 | 27.1 | 26.6 | 18.6 |
| amplitude, lowest code (V) | 1.011 | 0.837 | 0.935 | 1.173 |
| seed the record shows (mV) | 0.71 | 0.51 | 0.22 | 0.89 |
| envelope minimum (mV) | 0.60 | 0.48 | 0.049 (highest code; 0.122 lowest) | 0.61 |
| ct_err / ct_dip (mV) | 8.2 / 29.9 | 10.8 / 44.2 | 11.4 / 51.9 | 5.7 / 22.0 |
| filter residual (%) | 0.09 | 0.46 | 0.07 | 0.10 |
| fine step (kHz) | 69.1 | 68.5 | 27.3 | 71.0 |

Under the mismatch samples at tt (1-4): t90 26.4-27.0 ns, envelope minimum 0.34-0.81 mV, seed
0.42-0.82 mV, ct_dip 16-58 mV, ct_err 5.6-40.9 mV (samples 1 and 2 over 30).

- **The start comes from the seed at every corner and sample.** The ringing in the ns before the
  seed is at most 0.03 mV (sample 4, lowest code), at most 4 % of the seed the record shows.
- **Envelope minimum at ss_cold's highest code: 0.049 mV (attempt 5 at that row, missed).**
  The seed shows as 0.15 mV there against 0.5 mV injected: at ss_cold CT still sits near 0.5 V
  when the damping ends (loop CM recovers from the preset's end over about 25 ns there), so the
  low-Vt switch, whose source follows CT, stays on until DAMP's slow edge is near 0.8 V, past the
  seed. A release edge that is slow only near the switch's threshold, or CT held at VDD/2
  through the damping, is the next attempt.
- **Growth τ refused at the highest code (tt, ff_cold, sample 4): "only 3 cycles in the growth
  band".** The start is so fast there that the meter's 1 %-10 % band holds three cycles; no row
  reads tau_growth_ns (start_margin reads the start's gm by .ac).

### What was kept of the run above (attempt 6 at the envelope minimum; loop CM not adopted)

- **Loop CM of the section above not adopted.** In the same run the five mismatch samples at
  ss_hot (the amp_mc row) read a tail filter residual of 0.78 / 0.91 / 0.82 % in samples 2-4
  (limit 0.5 %, 0.46 % at ss_hot itself), so their final amplitude is refused and amp_mc, met
  before, has no value. The slow mode that loop T and loop CM share at ss_hot with the wider
  correction device (the CM helper saw VBN drift 1.5 µV/ns after loop T's step) still moves TAIL
  when the filter is released. The netlist, the drawn bias and the loops bench went back to the
  loop CM of commit 1b25ea7; ct_dip, ct_dip_mc and ct_err_mc stay pending with that loop's
  figures. The section above stays as the record of that attempt.
- **The seed swallowed at ss_cold.** With signoff's ngspice settings (ngbehavior hsa; the scratch
  decks above ran without it) the damping ends 0.7-0.9 ns later than in the scratch decks, and
  DAMP's 40 µA pull-down lets the low-Vt switch, whose source follows CT (about 0.5 V at ss_cold
  then), conduct past the seed. Scratch decks on the extracted pairs and coarse bank (the run's
  own cells, hsa): with a 0.7 µm pull-down (about 70 µA) the seed shows as 0.29-0.40 mV at
  ss_cold instead of 0.12-0.15 mV and nothing dips below it, while the ringing before the seed
  stays at most 0.02 mV (4.7 % of the seed) over the five samples at tt and two at ss_hot.
- **Seed 0.4 mV.** With that pull-down the core has its gain at the seed at ff_cold, where the
  record showed 0.99 mV for a 0.5 mV seed in 0.5 ns (scratch); the seed is now 0.4 mV on the
  probed tank (0.80 mV shown at ff_cold, scratch).

## CI on commit dda6a94: amp_mc refused at ss_hot (open)

`.ci/run` on a clean clone of commit dda6a94 (extracted pairs and coarse bank, the third cut of
the start state with the 0.7 µm DAMP pull-down, 0.4 mV seed, loop CM of commit 1b25ea7). Its tune
runs read, worst over the corners: t90 30.7 ns (tt sample 3), env_min 0.22 mV, seed 0.79 mV
(ff_cold), ct_err 29.16 mV (ss_hot), filter residual 0.42 % (ss_cold); all met. Under the five
mismatch samples at ss_hot, samples 2 and 3 read a filter residual of 0.54 % and 0.74 % (limit
0.5 %), so the meter refuses their final amplitude and the row amp_mc, met on commit 910287e's
schematic, has no value there: CI fails on it. Samples 1, 4 and 5 read 0.85 / 0.84 / 0.83 V.
The same samples read 0.78-0.91 % with the wider CM correction device (run on 951eb9f), so the
loop CM change is not the whole cause; `signoff sim signoff/gamlo.toml tune --corner ss_hot
--samples 3 --schematic` on the same commit (every block on its schematic) reads, lowest code:
residual 0.041 / 0.083 / 0.008 / 0.059 % and amplitude 0.878 / 0.860 / 0.879 / 0.884 V
(ss_hot / samples 1-3), against 0.54 and 0.74 % in samples 2 and 3 on the extracted pairs and
coarse bank. So the drawn blocks' wiring, not the third cut's start, moves the residual: a
likely path is their capacitance on TAIL, VBN and VBP slowing loop T, so that TAIL still moves
when the filter is released. amp_mc is not in signoff/pending: a row once met is not listed
there. Next: tune at ss_hot, samples 2 and 3, extracted, with TAIL, TG and TGR saved; then
either loop T's compensation re-done for the drawn pairs or the filter's release timed from the
bias (TAIL settled) rather than from the 620 kΩ RC.

## CI on commit 177cc83: three benches refused, and their mends

`.ci/run` on a clean clone of commit 177cc83 (every bench on the schematics) failed on rows
met before, none of them for a figure out of its limit:

- **loops at ff_cold: "loop tail (step, v(TAIL)): response has not settled by the record's
  end"** (pm_cm, pm_tail and cm_range had no value). Loop T's window ran to the CT step at
  150 ns and took every cycle whose middle lay before it; the last such cycle ran over 150 ns
  and its mean held the CT step's first 0.2 ns, which moved TAIL by 0.09 mV against a 2.5 mV
  response, over the 2 % settle rule. The record itself was settled. Fix (meas/loops_post.py):
  the window takes whole cycles that end by the next step; a pytest case puts the CT step on
  TAIL at four carrier phases (two of them failed before the fix). The same record then reads
  pm_tail 71.7° (oscillating; 87.2° start) and pm_cm 58.1° at ff_cold (`signoff sim
  signoff/gamlo.toml loops --corner ff_cold --samples 0` on commit 177cc83, post re-run).
- **dco at tt, mismatch sample 2: "amplitude drift +1.02 % is not within 1 %"** (idd_mc and
  pn_mc had no value; ss_hot read +1.07 %). The amplitude was not stepping at the filter's
  release: it rose smoothly from 1.125 V at 100 ns to 1.162 V at 290 ns, following the tank CM
  (0.76 V at 40 ns to 0.82 V at 280 ns in sample 2, τ about 65 ns) as loop CM recovers from the
  class-C transition (the slow recovery that the pending ct_dip rows describe). The dco bench's
  settled window ended at 289 ns, where the tune bench's ends at 450 ns. Fix (bench/dco.sp,
  meas/dco_post.py): the window is REFCLK edges 9-13 (289-414 ns) and the pushing pulses
  follow it from edge 13 (record 696 ns, about 20 % longer). Drift then reads 0.08 % at tt,
  0.10-0.15 % in the samples and 0.20 % at ss_hot. The circuit is unchanged; the slow CM
  recovery stays open under ct_dip.
- **dco at ss_cold and ff_cold: "tank .noise gives Rp = 21.0 ohm against 33.7 ohm from .ac"**
  (main_all; the cause was not found on commit 910287e). The tank's .ac and .noise ran after
  the transient, and their operating point started from the record's last state. With the
  simulator in its HSPICE mode (ngbehavior hsa, as `signoff` runs it) it settled on a false
  solution with TP at 2.78 V, above VDD: a 60 ns transient followed by the probe read Rp
  39 Ω at ss_cold, the same probe before the transient 246 Ω, and the blocks one at a time
  (scratch decks on the run's own cells) 248 Ω with all of them. Fix: every small-signal run
  (the tank's .ac, which also sizes the seed, its .noise, and the bias nodes' .noise) comes
  before the transient, each from an operating point solved afresh; `save all` is on for
  them only. The probe then reads Rp 246 Ω at ss_cold and 294 Ω at ff_cold.
  The same cause explains VBP's noise voltage reading 21 nV/√Hz in some runs and 41 nV/√Hz in
  others (signoff/pending, row pn, "cause not traced"): the bias nodes' .noise after the
  transient took whatever operating point the record's last state led to. From a fresh
  operating point it reads 41.2 nV/√Hz at tt (VBN 64.0, TG 11.5 nV/√Hz).

## Filter residual on the extracted core: a solver error at reltol 1e-4 (helper run, extracted pairs and coarse bank)

Continues "CI on commit dda6a94: amp_mc refused at ss_hot". Runs of `signoff sim
signoff/gamlo.toml tune` in a scratch copy of commit 177cc83 with the layout keys of the pairs
and the coarse bank put back and the fixed MIM at 22.4 µm (run folders under the helper's scratch
tree, not kept in the repository).

- **Where the residual came from.** At ss_hot the filter is released 302-322 ns after EN (the
  620 kΩ delay is slower there than the 225 ns at tt), and the window is 400-450 ns. In sample 3,
  lowest code, TGR stayed at 745.82 mV while TG climbed about 5 µV/ns from 745.85 mV at the
  release to 746.63 mV at 450 ns (0.68 mV over TGR, residual 0.745 %; sample 2 0.51 mV,
  0.544 %), and the amplitude followed. TAIL fell meanwhile (229.5 to 227.5 mV), which through
  MT's Cgd would pull TG down, not up, so about 17 nA net seemed to flow into TG.
- **Why it is numerical.** Scratch decks from the run's own files, with signoff's ngspice
  start-up file (HSPICE mode): the same deck with 0 V current probes in the seven branches at TG
  read TG falling slightly after the release (745.71 mV at 450 ns, residual 0.093 %; sample 2
  0.080 %), and no branch carried over about 1 nA; the unchanged deck at reltol 1e-5 read
  0.104 %. Two changes of the numerics that leave the circuit alone agree, so the climb was the
  solver's: TG is a 0.75 V node held by 400 kΩ, which reltol 1e-4 lets wander by about 75 µV a
  step while MT's 4.4 GHz gate current flows through it; the meter needs about 0.4 mV.
- **What moves physically.** TAIL falls 2-4 mV after the release as loop T and loop CM still
  settle (VBN falls about 13 mV from 320 to 425 ns at the highest code); through MT's Cgd
  (ratio about 0.045) that moves TG down by 0.1-0.3 mV, 0.1-0.43 % of the tail current. The
  drawn pairs add only about 2 fF on VBN and VBP and 54 fF on TAIL (against 2 pF), so their
  wiring does not slow loop T; the samples differ after extraction because the extracted
  fingers are separate devices, which changes every block's random draw.
- **With reltol 1e-5** (same scratch setting, extracted): tune at ss_hot samples 1-3 reads
  residual 0.219 / 0.222 / 0.191 % and amplitude 0.849 / 0.881 / 0.809 V (amp_mc met), t90
  28.2 / 26.7 / 29.9 ns, envelope minimum 0.37-0.46 mV; tt: residual 0.253 %, t90 29.8 ns,
  ct_err 21.6 mV; ss_cold: residual 0.426 % (highest code), t90 27.0 ns, ct_err 22.3 mV;
  loops at tt / ff_cold: pm_tail 71.9 / 71.5°, pm_cm 60.7 / 59.0°. Not run there: ss_hot
  nominal and samples 4-5, ff_cold tune, the dco and start benches, and a whole `signoff run`.
  In the same runs ct_err read 56.4 mV at ss_hot sample 1 and ct_dip up to 168 mV (both
  already pending).
- **Not adopted in this session.** reltol 1e-5 on every bench, with the extraction, was not
  timed for a whole CI run (a tune record on the extraction took about 17 min at ss_hot on a
  loaded machine), and the earlier figures under reltol 1e-4 (the crossings' 0.55-0.61 %,
  ss_cold's 0.51 %) may hold the same error; they were not re-run at 1e-5. signoff/gamlo.toml
  stays on the schematics at reltol 1e-4 (pending, key layout). The margin left at ss_cold
  (0.43 %) is physical: loop T and loop CM would need to settle before the release.

## Crossings re-run (make crossings on commit bcbcc01, schematic, reltol 1e-4)

Loops and tune at the four crossings of signoff/crossings.toml (doc/crossings.md). Met: f_lo
(at most 2.280 GHz), f_hi (at least 2.658 GHz), fine step, pm_cm (at least 55.8°), envelope
minimum, seed, ct_err, the CM amplifier's range. Missed: pm_tail 41.1° at x_ff_rc_high (ff,
1.89 V, -20 C, passives high; 44.1° on commit 284c880); the tail filter's residual 0.60 % at
x_ss_rc_low and 0.55 % at x_ss_cold_rc_typ, where tune refuses the final amplitude and so gives
no t90 or amp there; ct_dip 103-146 mV, as at the corners. A first attempt of this run under
low priority beside CI timed out in the loops bench (10 min); the second ran alone. Not mended
in this session; the residuals were not re-run at reltol 1e-5, which moved the extracted core's
residual by 0.3-0.5 % (section above).

## Benches on the 3.125 ps grid, dco's cost and pushing, the release guard (schematic, scratch runs on commit a841897's circuit)

What was run: `signoff sim signoff/gamlo.toml tune|dco --corner tt --samples 0` before
(2 ps, commit a841897) and after (3.125 ps, this change), and dco, tune and two tune
mismatch samples at ss_hot after. CPU time is ngspice's own (rusage in the log, one
thread; the machine was shared).

- **Cost.** tune at tt: 14.4 min before (two 550 ns records at 2 ps, 7.2 min each),
  8.6 min after (266 and 250 s). dco at tt: 14.3 min before (696 ns at 2 ps), 9.1 min
  after (615.75 ns at 3.125 ps: 545 s of transient). The dco rusage shows where the time
  goes: operating point 0.06 s, tank .ac (481 points) 0.33 s, tank .noise (241 points)
  0.54 s, five bias .noise runs (3 points each, two with every device's part) 2.5 s,
  transient 545 s, the record's write 1 s. The small-signal point counts cost under 1 %
  and were left as they are (the tank's C comes from the .ac's slope, Rp's check from the
  .noise's peak); the record's length and the step are what count.
- **Figures moved by the step** (tt, after against before): f_lo 2.16314 against
  2.16334 GHz (−0.009 %), f_hi 2.75809 against 2.75857 GHz (−0.017 %), fine step 68.82
  against 68.84 kHz, t90 35.28 against 35.27 ns, amp 1.0063 against 1.0061 V, filter
  residual 0.239 against 0.262 %; dco f 2.43182 against 2.43210 GHz, idd 4.6638 against
  4.6632 mA, out_amp 1.0563 against 1.0562 V.
- **Seed on the grid.** 9.375 ps edges and an 81.25 ps flat (3 and 26 steps, 100 ps in
  all); its current is its charge over 90.625 ps, so the charge stays 0.4 mV times the
  probed C. seed_mv reads 0.515 against 0.517 mV at tt.
- **Only what a row reads.** The tune deck reads the kit's mismatch switch
  (MC_MM_SWITCH, through a resistor's value), VDD (Vsup's dc) and the temperature
  (`$temp`); in a mismatch sample at 1.71 V and 85 C it runs the lowest code alone and
  says so in tune_plan.dat. tune_post then prints the lowest code's figures and
  amp_diff_v and nothing over both codes; the same plan at another corner is an error.
  A trap met on the way: a vector made by `let` after `op` lives in the op's plot and is
  gone after the next analysis ("vector codes is not available"); the plan is carried
  in a `set` variable.
- **Pushing, attempt 1 (not kept).** After the settled window the reference clock
  stops (the fine code holds one value, so the modulator's dither leaves the frequency),
  and the three nodes are driven at once in orthogonal Walsh patterns of eight 25 ns
  steps; the frequency is fitted to the three gate-side voltages and a drift. With 3 µA
  into VBN and 40 µA into VBP (VBP on the four-step pattern) the nodes moved ±50 to
  ±80 mV: VBP integrates its drive (−70 mV over a 100 ns step) and VBN follows it, far
  from small signal, and the fit left 1.46 MHz rms (K: VBN −42 ± 13, VBP −144 ± 32, TG
  −614 ± 268 MHz/V). Fix: 1.5 µA and 15 µA, VBP on the fastest pattern.
- **Pushing, kept.** At tt the fit leaves 220 kHz rms and reads VBN −85.4 ± 8.2, VBP
  −211.3 ± 15.3 and TG −959 ± 54 MHz/V (errors 9.6, 7.2 and 5.6 % of |K|, widened for the
  residual's correlation from sample to sample) over ±21.8, ±17.6 and ±4.7 mV; before,
  −78 ± 31, −245 ± 120 and −537 ± 241. At ss_hot −79.0 ± 7.6, −227 ± 16 and −730 ± 45.
  The estimate at tt is −98.4 dBc/Hz (.noise-based estimate; −95.1 before, the change
  being the smaller 2σ): VBN −106.5, VBP −103.3, TG −101.3, tank −129.9.
- **Noise where it enters the core.** Gate side against the bias node at 1 MHz, tt: VBN
  65.7 against 64.0 nV/√Hz (largest XMT4 37.1, XMT3 35.8, XMC4 20.1), VBP 40.0 against
  41.2 (XMC4 20.9, XRF 20.8, XMC3 20.3), TG 11.5 (XRF 10.0, XMR 4.2, XMTD 2.0); the devices
  sum to the total within 0.01 %.
- **The release.** REL rises 227.0 ns after EN at tt and 306.8 ns at ss_hot (RC-timed).
  With the 50 ns guard the dco post refuses ss_hot: its settled window starts 19 ns
  before REL (R25's case), so main_all and the pn rows have no figure there until REL
  comes earlier; read past the guard (scratch) the same record gives out_amp 1.042 V,
  t90 30.7 ns and the estimate −99.6 dBc/Hz. tune's final window starts 91 ns after REL at
  ss_hot and 171 ns at tt.

## Drawn blocks' own benches, coarse switch voltage and merged-finger extraction

**Pairs bench biased from its own tail.** bench/pairs_gm.sp held VBN and VBP at their tt values,
so at ss_cold the tail fell to 1.27 mA and pairs_gneg read 6.24 mS. The bench now sinks 3.2 mA
from TAIL, servos VBN so that TAIL sits at VDD/7 (1000 V/V) and VBP so that the tank CM source
carries no current (1 V/µA), each through a 1 Ω, 1 F low-pass, so VBN and VBP are AC ground at
2.2 GHz. An unlimited VBP servo found a false operating point on the extraction (VBP at −2.6 kV,
6.9-8.0 mS), so both outputs pass through a tanh limit (VBN 0.6-1.6 V, VDD − VBP 0.5-1.5 V).
Figures from `signoff run signoff/gamlo_pairs.toml` on commit 035352e (extracted) and
`signoff sim ... --schematic` (schematic):

| Corner | −G, mS extracted (schematic) | VBN, V | VDD − VBP, V | TAIL, V | C across TP/TN, fF |
|---|---|---|---|---|---|
| tt | 11.10 (11.28) | 1.104 | 0.989 | 0.257 | 287 |
| ss_hot | 10.49 (10.65) | 1.110 | 0.974 | 0.244 | 298 |
| ss_cold | 12.28 (12.46) | 1.151 | 1.148 | 0.244 | 297 |
| ff_cold | 11.72 (11.94) | 1.078 | 0.973 | 0.270 | 272 |

**Coarse switch Q.** The switches are now nfet_01v8_lvt (same W=40 nf=8 L=0.15 and layout, with
lvtn drawn over each). Extracted on commit 7664390 (`signoff run signoff/gamlo_coarse.toml`):
Q at code 0 is 47.4 / 30.8 / 42.7 / 69.7 and the step 61.8 / 71.2 / 71.3 / 53.1 fF (tt / ss_hot /
ss_cold / ff_cold), against 45.1 / 29.9 / 39.8 / 78.5 and 61.2 / 70.5 / 70.6 / 52.6 fF before.
The margin at ss_hot is 2.5 %. Code 15 reads 228 fF at tt (237 before). Tune at ss_cold on the
schematic (scratch run on the same netlists): f_hi 2.639 GHz (2.630 before), f_lo 2.061 GHz,
t90 28.7 ns, amp 0.931 V, fine step 27.3 kHz. Tune at ff_cold (schematic, scratch run): f_lo
2.295 GHz, f_hi 2.905 GHz, t90 30.0 ns, amp 1.166 V, fine step 74.2 kHz.

**Off-switch voltage (open).** bench/coarse_step.sp now drives a code-15 and a code-0 copy with a
1.6 V peak differential sine at 2.7 GHz (the highest code at ff_cold swings 1.55 V) and prints the
peak between any two terminals of each switch (vpk_off, row coarse_vpeak, at most 1.89 V), the
on switches (vpk_on) and the drivers (vpk_drv). Extracted on commit 7664390:

| Corner | vpk_off, V | lowest off plate, V | vpk_on, V | vpk_drv, V |
|---|---|---|---|---|
| tt | 2.457 | 1.154 | 1.820 | 1.808 |
| ss_hot | 2.379 | 1.053 | 1.740 | 1.719 |
| ss_cold | 2.380 | 1.053 | 1.732 | 1.719 |
| ff_cold | 2.534 | 1.257 | 1.903 | 1.898 |

The row misses at every corner. An on switch sees VDD plus its own drop (1.903 V at ff_cold).

Attempt 1 at the off-plate bias, not adopted: the J inverters' pfet sources moved to a node VM
from a low-Vt diode stack (pfet W=2 and nfet W=0.5, L=2; VM at 0.47-0.51 VDD unloaded) with a
7 pF MOS capacitor beside bit 3 (drawn, DRC clean after widening the met3 vias, LVS clean). On the
block bench (schematic) vpk_off read 1.52-1.62 V, the lowest off plate 0.09-0.22 V and Q at ss_hot
33.7. In tune (ff_cold and ss_cold, schematic) the highest-code amplitude drifted +10.4 % in the
settled window at both corners, so t90 and amp were refused, the fine step at ff_cold read 11.4 kHz
(limit 20) and f_hi at ss_cold 2.593 GHz (2.630 before). A scratch transient at ff_cold's highest
code showed why: pn3 sat at −0.36 V, the bit-3 plates at −0.03 to −0.62 V and VM at 0.79 V. The J
pfet, source at VM and body at VDD (about 1 V of back bias), has too little overdrive to pull the
plates back up after the tank's common mode moves at EN, and the plates at 0 V turn the off
switches on at the negative peaks. A fix needs a pull-up with full overdrive (a pfet in its own
VM-tied well, or a low-Vt nfet gated by CC) and a VM source that recharges the plates within the
settle window; neither was drawn in this session. The bank went back to plates at VDD.

Other thin-oxide devices at ff_cold's highest code (scratch transient of tune's circuit, schematic,
200-300 ns, 1.54 V peak differential): the pairs at most 1.785 V (XMN1 drain to body, XDMP2 source
to body); the medium and fine banks' inverters 1.890-1.896 V; the buffer's XMEN and XMBS 1.920 V;
the bias network's XQI2 1.924-1.927 V, XSSB, XSPRE, XSCB and XIE 1.92 V; the coarse drivers
1.913-1.931 V (their outputs move with the switches' gate coupling); the coarse switches
2.62-2.65 V. 54 of 172 MOS devices exceed 1.89 V, most by under 40 mV; VDD itself stays
at 1.882-1.888 V there.

**Merged-finger extraction.** layout/merge_fingers.py (`make merged`) reads Magic's netlist from
`signoff extract` and writes build/merged/CELL.spice: parallel fingers (same model, gate, body and
L, the same drain/source pair in either order) become one instance with summed W and junctions and
nf the finger count; capacitors between the same two nets are summed. MOS instances: pairs 132 → 8,
coarse 136 → 20, bias 321 → 97 (capacitors 55, 151 and 844 kept whole: 542.9, 565.0 and
1749.4 fF). At tt, Magic's netlist against the merged one (`signoff sim`, the merged netlist through
`extracted` in scratch copies of the configurations):

| Bench | Figure | Magic | merged | CPU time |
|---|---|---|---|---|
| pairs | −G, mS | 11.096 | 11.091 (−0.05 %) | 3.6 s / 2.8 s |
| pairs | C across, fF | 287.3 | 287.0 (−0.10 %) | |
| coarse | step, fF | 61.792 | 61.795 (+0.01 %) | 43.9 s / 7.9 s |
| coarse | Q at code 0 | 47.39 | 47.86 (+1.0 %) | |
| coarse | Q at code 15 | 163.3 | 113.6 (−30 %) | |
| coarse | vpk_off, V | 2.4572 | 2.4573 | |

The off-state Q (no row) differs, so the two netlists are not yet equal there; the cause was not
traced. Tune at tt on the merged pairs and coarse bank (other blocks schematic, scratch copy of
signoff/gamlo.toml, commit 7664390) took 12.0 CPU-min and read f_lo 2.105 GHz, f_hi 2.617 GHz, t90
39.6 ns, amp 0.956 V and fine step 61.2 kHz; the same run on Magic's netlists was not made, so the
tune figures are not yet compared.

## Bias noise after the start, first cut: the release from a ramp and the tail filter (schematic)

Scratch decks under build/ (not committed): a copy of bench/bias_settle.sp that prints REL's time
and writes TG, TGR, TGX and the ramps; a copy of the dco bench's small-signal part that takes each
bias node's .noise at 1 MHz at the operating point with EN high (REL high) and prints ngspice's
per-device contributions; copies of bench/tune.sp and bench/dco.sp at `tran 3.125p` with the seed's
edges at 9.375 ps, which print t_rel (REL's 0.9 V crossing, from 0 s; EN's 50 % point is at 2 ns).
Every figure below is on the schematic; no mismatch sample was run.

- **REL from a ramp.** The two RC delays (100 kohm and 620 kohm on MIMs, REL 166-308 ns) are gone.
  REL is a third ramp like PST's and DAMP's: 20 uA from PD (W=2 L=0.5, 1:10 of the PD diode) into
  a MOS capacitor, reset while EN is low. A first cut with a W=4 L=2 source (10 uA) and a pfet
  MOS capacitor read 98-126 ns (ss_cold early): L=2 against PD's L=0.5 does not track over the
  corners. With the W=2 L=0.5 source the pfet capacitor still read 86-98 ns: its channel sits at
  VDD and its gate at the ramp, so near the trip (0.8-0.9 V) VSG falls toward the pfet's threshold
  and the capacitance drops, most at ss_cold. An nfet capacitor with its gate at VDD and its
  channel on the ramp (VGS from 1.8 V down to 0.9 V, inverted throughout) gives 133.1-138.1 ns
  after EN at tt, ss_hot, ss_cold and ff_cold (bias_settle copy), 140.7/141.2/139.9 ns from 0 s
  in the tune copies (tt/ss_hot/ff_cold). The ramp's spread under mismatch was not run.
- **Released at 137 ns, the tail filter read 0.68 % at tt (attempt 1 at the release time).** With
  only the ramp changed (400 kohm on 2.9 pF) tune's lowest-code record refused its amplitude at tt:
  after the release TAIL still falls 12-14 mV (loop T and the tank CM settle slowly in class C)
  and MT's Cgd carries that onto the isolated gate, 0.55 mV on TG at 400-450 ns. The gate needs
  more capacitance, which its noise needs too.
- **CX, precharged by a copy.** 20 pF on TG would make the preset late (TG already takes 4 ns of
  the 8.4 ns preset at tt with 2.9 pF), and charging CX from TGR during the start would pull the
  tail current down (about 30 uA for 100 ns from a 100 uA diode). CX (nfet MOS capacitor, W=100
  L=8, about 6.6 pF) is charged instead by a 2x copy of the tail gate source (MPC and MTD as two
  separate instances, 200 uA, off at REL) and joined to TG by a fourth ramp (ENC, CN near 71 ns),
  while the bypass still ties TG to TGR; the bypass then settles the copy's mismatch before REL.
  Attempts on the way (bias_settle copy): the copy diode's gate on the far side of its switch
  put the switch's drop into the copy (TGX 80 mV high at tt, 470 mV at ss_cold); a source and
  diode switched apart (one inverter between them) pushed CX by 5-15 mV at CN, because for that
  inverter's delay one of them acted alone on CX (fix: one switch, XSCC, between the running copy
  and CX); a 2x copy of MPC and MTD drawn as one W=20 nf=4 and one W=40 nf=10 device read 4.5 mV
  low at tt (separate instances of the same sizes match); a W=8 XSCC and a W=8 or W=16 bypass were
  slow at ss_cold, where TG near 0.79 V and VDD 1.71 V leave little VGS; the bypass is W=16. A pfet
  beside the bypass nfet was nearly off (VSG 0.75 V) and did not cancel its channel charge; the
  half-size dummy stays.
- **13 pF of CX, not kept (attempt 2 at the residual).** A 13 pF CX with a 3x copy, a W=32 copy
  switch and a W=32 bypass (W=16 dummy) held ss_cold's copy within 7 mV at CN in the bias_settle
  copy, but in tune (3.125 ps copy) the residual read 0.377 / 0.396 / 0.515 % (tt / ss_hot /
  ff_cold) against 0.401 / 0.325 / 0.469 % with 6.6 pF: the larger bypass's step at REL (up to
  1 mV on TG at ss_hot) outweighed the capacitance, ff_cold's amplitude was refused, and its
  highest-code record also read env_min 0.229 mV with too few cycles in the growth band. The
  6.6 pF cut is kept.
- **Tail filter 1.2 Mohm.** XRF is 1120 um (1.2 Mohm) on about 9.5 pF: its own noise at TG is
  sqrt(4kT/R)/(2 pi f C). TG read 11.5 nV/rtHz at 1 MHz, 6.25 at 1.2 Mohm on 2.9 pF, 3.05 with a
  6.6 pF CX (of which 2.0 from the W=4 join switch's channel, now W=16), 2.52 (tt), 2.89 (ss_hot),
  2.36 (ff_cold) in the dco copy.
- **Loop amplifiers' loads.** ngspice's contributions at VBN (tt, 64 nV/rtHz) led with loop T's
  nfet loads XMT3/XMT4 (W=2 L=1: 37 and 36 nV/rtHz, flicker 33-34 of that) and loop CM's XMC3/XMC4
  (17 each); at VBP (41 nV/rtHz) with XMC3/XMC4 (22 and 21) and the tail filter resistor through
  TAIL (21). Flicker current noise at a fixed current and W/L falls as 1/L: XMT3/XMT4 are W=8 L=4
  now (VBN 64 to 38 nV/rtHz with the loads of loop CM at L=2; pm_tail 72.3 deg at tt against
  72.0, loops bench). XMC3/XMC4 at W=16 L=2 took VBP from 41 to 30 nV/rtHz but pm_cm from 59.8 to
  48.2 deg at tt (the larger mirror node under a 55-61 MHz crossover), and at W=8 L=1 to 55.3 deg:
  not adopted, they stay W=4 L=0.5 (attempt at VBP's noise by the loads, not kept).
- **What the estimate reads (dco copy at 3.125 ps, the final netlist, schematic).** tt
  -97.7 dBc/Hz (tank -129.9, VBP -98.4, TG -109.9, VBN -108.4), ss_hot -98.7, ff_cold -95.2
  (ff_cold's VBP term -95.8 at 41.9 nV/rtHz and -221 +- 163 MHz/V),
  against -95.1 at tt before; the pushing of TG (-500 +- 643 MHz/V from a 2.2 mV step) is now
  resolved worse than before, since the same 20 fC moves 9.5 pF less than 2.9 pF. VBN and VBP reach the core
  unfiltered after REL, through loops with gain at 1 MHz: VBP 33.1 nV/rtHz at tt (gate mean
  32.0), VBN 42.7 (gate mean 45.1). Their filters, and loop T and loop CM compensated for the
  after-release state, are not built in this cut.
- **Released at 137 ns, ss_cold refused (attempt 3 at the release time); REL now near 220 ns.**
  With the cut above, tune's lowest-code record at ss_cold read a residual of 0.881 % (refused):
  TAIL falls 31 mV after a release at 136 ns there. The REL ramp's capacitor is now W=144 (from
  88): REL 224.3 / 216.1 / 223.2 ns after EN (tt / ss_cold / ff_cold, tune copy), and the
  residual reads 0.182 / 0.246 / 0.204 % (0.39 % worst before). Same tune runs: t90 35.7 / 22.9
  / 28.7 ns, env_min 0.378 / 0.322 / 0.399 mV, ct_err 21.2 / 22.0 / 15.9 mV, ct_dip 129.8 / 128.3
  / 100.0 mV. ss_hot was not run with this REL (139 ns: t90 26.9 ns, residual 0.325 %); dco and
  loops were not re-run with it (their figures above are from REL at 137-139 ns; loops at tt:
  pm_cm 58.7 deg, pm_tail 72.3 deg, the start-state .ac with REL high as the bench has it).
- **Drawn (layout/gamlo_bias.py).** The new devices are in the script's rows (the CN and REL
  ramps' capacitors and CX in a new n row under the tail filter's resistor, 1120 um folded);
  `signoff run signoff/gamlo_bias.toml` passed DRC, LVS and extraction on commit 4c736cf's
  netlist (REL near 220 ns; 46624 um2); bias_settle on the extraction read 77.9 / 80.3 / 81.1 /
  75.7 ns (tt / ss_hot / ss_cold / ff_cold, limit 12, pending), set by CX joining TG at CN near
  71 ns (a 1-5 % step in the tail current that the bypass settles in 15-40 ns), not by the start.
