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

## Core layout: pairs and coarse bank (klayout.db scripts)

`make layout` runs layout/gamlo_pairs.py and layout/gamlo_coarse.py (device drawing in
layout/sky130_draw.py, geometry taken from the kit's rules with margin); `make layout-png`
draws doc/gamlo_pairs.png and doc/gamlo_coarse.png. The pairs are drawn at the sizes of the
start-state netlist (L=0.2, nfet W=32 nf=8, pfet W=64 nf=16, preset switches on PST), whose
copy stands in netlist/gamlo_pairs.spice for LVS only; a re-size is one edit of the SIZES
table. Failures met, with cause and fix:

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
| pairs | -G at 2.2 GHz, mS (schematic) | 6.05 (6.28) | 5.47 (5.69) | 5.49 (5.72) | 6.73 (6.98) | >= 9, missed |
| pairs | C across TP/TN, fF (schematic) | 138 (98) | 143 (103) | 142 (102) | 132 (92) | - |

Areas: gamlo_coarse 46.27 × 161.40 µm = 7468 µm², gamlo_pairs 65.40 × 87.37 µm = 5714 µm².
Wiring capacitance (CELL.wiring_fF): gamlo_coarse 565 fF, gamlo_pairs 363 fF.

Whole-circuit trial on the drawn blocks (not committed): with the start-state netlists
(pairs with PST, its bias and top) and the layout keys of gamlo_pairs and gamlo_coarse set in
signoff/gamlo.toml, `signoff sim signoff/gamlo.toml tune --corner tt --samples 0` ran on the
two extracted blocks (the others on their schematics) and gave f_lo 2.110 GHz, f_hi 2.648 GHz,
t90 84.2 ns, lowest-code amplitude 0.773 V and fine step 58.2 kHz. The same run with
`--schematic` gave 2.147 GHz, 2.762 GHz, 81.4 ns, 0.836 V and 64.7 kHz. The drawn wiring
costs 4.1 % of f_hi, 1.7 % of f_lo and 7.5 % of the lowest-code amplitude at tt; the corners
were not run. (The extracted run used the first drawn versions: the coarse bank with its
resistors under it and fixed column parity, the pairs with 0.4 µm tracks.)
