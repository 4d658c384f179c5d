# GAMLO

GAMLO is a 2.4 GHz digitally controlled LC oscillator for the Bluetooth Low Energy radio of a
wearable sensor patch, in SkyWater SKY130 (sky130A). Its core is a complementary class-C pair with
dynamic bias: the nfet and pfet cross-coupled pairs start with their gates near the drains for high
gm, and two bias loops then lower the gate bias so that the devices conduct in short pulses at full
tank swing. Its main figure is start-up to 90 % of full amplitude within 150 ns of EN at every
corner. EN must be held low while VDD rises and for at least 50 ns after VDD is within
1.71–1.89 V. If EN rises sooner after a fast supply ramp, the release comes early, and within a
few ns of VDD's arrival it comes at once and the oscillator does not start (the power-up record,
under Results). It runs from 1.71 to 1.89 V, from −20 to 85 C, and is tuned by a 4-bit coarse MIM bank,
a 5-bit medium and a 6-bit fine MOS-capacitor bank. A MASH 1-1-1 modulator dithers a 10-bit
fractional word onto the fine bank from the 32 MHz reference clock.

## Block diagram

```
 IBIAS 20 uA ─►┌──────────────────── gamlo_bias ──────────────────────┐◄── EN
               │ MR diode ─ pre-mirror 1:10 (EN) ─ RC filter ─► MT tail │
               │ loop T: TAIL held at VTREF by moving VBN               │◄── CT (coil centre tap)
               │ VBP from a replica that tracks VBN                     │
               │ loop CM: 2/7 CT against VDD/7 ─► two-way correction    │
               │ start: presets, CT clamp, DAMP to ~12.5 ns (IBIAS ramp)│
               │ after REL (ramp, ~220 ns): VBN, VBP, TG RC-filtered    │
               └───┬──────┬──────┬──────────────┬──────────────────────┘
               VBN │ TAIL │  VBP │         NBUF │
            ┌──────▼──────▼──────▼──┐  TP ──────┼──────────────────┐
            │ gamlo_pairs           ├─► gamlo_coil (2 nH, Q 10, CT) ├─► gamlo_buf (CML) ─► OUTP/OUTN
            │ nfet and pfet pairs,  │  TN ────────────────────────── ┘
            │ MIM-coupled gates     │  TP/TN ─► gamlo_coarse CC[3:0]  (MIM, NMOS switch)
            └───────────────────────┘  TP/TN ─► gamlo_medium CM[4:0]  (pfet MOS capacitors)
 REFCLK 32 MHz ─► gamlo_ctrl (SV): MASH 1-1-1 on FRAC[9:0] ─► CF[5:0] ─► gamlo_fine
```

A set bank bit takes its capacitance out of the tank, so a higher code is a higher frequency. NOM
is CC 8, CM 16, CF 32 (fine integer 31 with FRAC 512 from the modulator).

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block; gamlo_dco is the top, gamlo_coil the lumped coil model |
| rtl/ | gamlo_mash111 and gamlo_ctrl (SystemVerilog), and the d_cosim wrapper |
| bench/ | ngspice testbenches: tune, dco, loops and loops_hi (one code end each, their circuit in loops_tb.inc), start; powerup (a supply ramp, outside CI); the drawn blocks' own benches pairs_gm, coarse_step and bias_settle |
| layout/ | klayout.db scripts of the drawn blocks (gamlo_pairs, gamlo_coarse, gamlo_bias); `make layout` writes build/gds/ |
| meas/ | measurement code (Python): frequency meter, envelope, t90, fine step, phase-noise estimate, loop margins |
| tests/ | pytest cases of the measurement code; self-made inputs in tests/cases/ |
| signoff/ | sign-off configurations (gamlo.toml; gamlo_pairs.toml, gamlo_coarse.toml and gamlo_bias.toml for the drawn blocks; crossings.toml and powerup.toml, outside CI), the locked limits and corners, and the list of open items (pending) |
| doc/ | design review table, design notes, the crossings record and the layout pictures |

## Results

Every figure below is from `.ci/run` on a clean clone of commit ee48e95 with an empty HOME (81 min
on 8 cores, 589 CPU-min), which runs `signoff run` on each configuration: signoff/gamlo.toml on the
drawn coarse bank and bias network (their merged extractions) with the pairs from their schematic,
and the drawn pairs, coarse bank and bias network in their own configurations on their extraction.
The tune and dco benches run at a fixed 6.25 ps step and the loops benches at 3.125 ps (design notes, CI over its 120 min on a slower machine). The phase-noise figures are .noise-based estimates.
signoff/pending gives the reason for every miss.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Frequency at the lowest code | ≤ 2.36 GHz | 2.315 GHz | ff_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Frequency at the highest code | ≥ 2.52 GHz | 2.631 GHz | ss_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Lowest code, mismatch | ≤ 2.36 GHz | 2.189 GHz | tt, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Highest code, mismatch | ≥ 2.52 GHz | 2.747 GHz | tt, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Start-up to 90 % (t90) | ≤ 150 ns | 29.18 ns | ss_hot (every corner) | drawn coarse bank and bias, schematic pairs | met |
| t90, mismatch | ≤ 150 ns | 23.91 ns | tt, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Final amplitude, lowest code | ≥ 0.7 V | 0.8419 V | ss_hot | drawn coarse bank and bias, schematic pairs | met |
| Final amplitude, mismatch | ≥ 0.7 V | 0.7975 V | ss_hot, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Supply current at 2.44 GHz | ≤ 5.0 mA | 4.703 mA | tt | drawn coarse bank and bias, schematic pairs | met |
| Supply current, mismatch | ≤ 5.0 mA | 4.837 mA | tt, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Buffer output amplitude (main_tt) | ≥ 0.3 V | 1.052 V | tt | drawn coarse bank and bias, schematic pairs | met |
| Buffer output amplitude (main_all) | ≥ 0.3 V | 1.013 V | ff_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Fine step, 16 codes up and back | 20–150 kHz | 27.14 kHz | ss_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Fine step, mismatch | 20–150 kHz | 68.7 kHz | tt, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Phase noise at 1 MHz (.noise-based estimate) | ≤ −108 dBc/Hz | −113.9 dBc/Hz | tt | drawn coarse bank and bias, schematic pairs | met |
| Phase noise, mismatch (.noise-based estimate) | ≤ −108 dBc/Hz | −112.8 dBc/Hz | tt, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Loop CM phase margin, lowest of four states, lowest code (missed before CN) | ≥ 45° | 39.89° | ff_cold (before CN; met at ss_cold and ss_hot) | drawn coarse bank and bias, schematic pairs | pending |
| Loop T phase margin, lowest of four states, lowest code | ≥ 45° | 70.29° | ff_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| NOM within half a coarse step of 2.44 GHz (own) | ≤ 17.5 MHz | 4.856 MHz | tt | drawn coarse bank and bias, schematic pairs | met |
| Envelope minimum after the seed (own) | ≥ 0.1 mV | 0.3646 mV | ss_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Envelope minimum, mismatch (own) | ≥ 0.1 mV | 0.4693 mV | tt, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Seed the record shows (own) | ≤ 1 mV | 0.9464 mV | ff_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Start margin, lowest code (own) | ≥ 2 | 1.856 | ss_hot | drawn coarse bank and bias, schematic pairs | pending |
| Final tank CM from VDD/2 (own) | ≤ 30 mV | 17.68 mV | ff_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Final tank CM, mismatch (own) | ≤ 30 mV | 28.4 mV | tt, 5 samples | drawn coarse bank and bias, schematic pairs | met |
| Tank CM excursion after 40 ns (own) | ≤ 60 mV | 117.8 mV | ss_hot (every corner) | drawn coarse bank and bias, schematic pairs | pending |
| Tank CM excursion, mismatch (own) | ≤ 60 mV | 125.9 mV | tt, 5 samples | drawn coarse bank and bias, schematic pairs | pending |
| CM amplifier input range, least slope (own) | ≥ 1 µA/V | 37.42 µA/V | ss_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Tail filter residual at the record's end (own) | ≤ 0.5 % | 0.1358 % | ss_cold (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Loop CM phase margin, highest code, missed before CN (own) | ≥ 45° | 40.22° | ff_cold (before CN; met at ss_cold and ss_hot) | drawn coarse bank and bias, schematic pairs | pending |
| Loop CM phase margin before CN, lowest / highest code (own) | ≥ 45° | 39.89° / 40.22° | ff_cold (met at ss_cold and ss_hot) | drawn coarse bank and bias, schematic pairs | pending |
| Loop T phase margin, highest code (own) | ≥ 45° | 69.52° | ss_hot (every corner) | drawn coarse bank and bias, schematic pairs | met |
| Pairs' start-state negative conductance (gamlo_pairs.toml) | ≥ 9 mS | 10.49 mS | ss_hot | extracted pairs | met |
| Coarse bank step per LSB (gamlo_coarse.toml) | 50–80 fF | 52.14–70.21 fF | every corner | extracted bank | met |
| Coarse bank branch Q at code 0 (gamlo_coarse.toml) | ≥ 30 | 30.98 | ss_hot | extracted bank | met |
| Coarse bank peak across an off switch (gamlo_coarse.toml) | ≤ 1.89 V | 1.513 V | ff_cold | extracted bank | met |
| Bias: tail current within 2 % by 12 ns (gamlo_bias.toml) | ≤ 12 ns | 80.85 ns (10.51 at ff_cold) | ss_hot | extracted bias | pending |

Each loop's margin is the lowest of the start state before CN (.ac with the release and the ENC
ramp held low, so that CX is off the tail gate and VBPI has no tracking path), the start state
(.ac with the release held low, CN high), the oscillating state before the release (current
steps with the release held low) and the released state (.ac at the released operating point);
the loops bench takes the lowest code (the locked rows), loops_hi the highest (own rows). Loop
CM's margin is missed in the start state before CN, from the damping's end until CN near 70 ns:
39.89° at ff_cold and 42.20° at tt at the lowest code (46.84° at ss_cold and 54.19° at ss_hot),
with the crossover near 55 MHz at ff_cold because VBPI has no tracking load yet. In every other
state it holds 53.6° or more. The three attempts to mend it are in the design notes (loop CM
before CN). After the release the bias filters slow both loops to
crossovers near 100–170 kHz (gain at 1 MHz 0.03–0.08 for loop T and 0.09–0.13 for loop CM over
the corners), which a step in a record of a few hundred ns cannot show, so the oscillating state
after the release is not stepped (signoff/pending, key loops_after_release). The release comes
227–236 ns after EN at the corners. The phase-noise estimate's parts at tt (dco, same run):
tank −129.9 dBc/Hz, VBN −120.6 (7.39 nV/√Hz at the nfet gates, K −140 MHz/V ± 14 %), VBP −120.8
(5.43 nV/√Hz, −209 MHz/V ± 7.0 %), tail gate −116.5 (1.68 nV/√Hz, −1091 MHz/V ± 8.0 %), each
bias term from its noise at the pair gates and its pushing taken as |K| + 2σ; the stretch row
(−114) reads −112.5 at ss_cold and −112.7 at ss_hot. The design notes hold the budget of each
attempt.

The model, the logic's bench, reset test and flow are not built yet, and their rows stand in
`signoff/pending`. The crossings of the specification's ranges (`make crossings` on commit
afc7212, doc/crossings.md): every row of the loops, loops_hi and tune benches is met at the four
crossings but ct_dip (81.1–109.9 mV), which stands in signoff/pending as at the corners.

The power-up record (`make powerup` on commit 52df22f, outside CI: 71 min on 8 cores, 477
CPU-min; the drawn coarse bank and bias network with the pairs from their schematic, as in
signoff/gamlo.toml): VDD and IBIAS rise from 0 in 10 ns with EN low, at NOM, EN rises 0.5 to
100 ns after VDD is up, and the seed follows 13.5 ns after EN. Each cell gives t90 and REL's
rise, both in ns after EN:

| EN after VDD is up | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.5 ns | no start | no start | no start | no start |
| 10 ns | 17.8, REL 163.9 | 28.0, REL 122.4 | 33.7, REL 148.4 | 13.2, REL 194.1 |
| 20 ns | 17.8, REL 220.9 | 26.0, REL 201.0 | 27.1, REL 214.7 | 13.2, REL 223.8 |
| 50 ns | 17.7, REL 230.9 | 26.1, REL 234.3 | 27.8, REL 227.9 | 13.0, REL 225.9 |
| 100 ns | 17.6, REL 231.0 | 25.4, REL 234.8 | 27.7, REL 227.9 | 12.9, REL 225.9 |

The supply ramp lifts the release ramp node ENR through its MOS capacitor (gate on VDD), and only
EN low discharges it. 0.5 ns after VDD, ENR is still 0.86–0.93 V and REL already high
(1.62–1.84 V) when EN rises: at tt, ss_hot and ss_cold the seed dies away and the tank stays
under 1 nV from 90 ns after EN to the record's end, and at ff_cold it rings for about 20 ns in a
short dip of REL and then dies. At 10 and 20 ns it starts, but ENR
starts part-charged (0.009–0.41 V) and the release comes up to 112 ns early (ss_hot, 10 ns).
From 50 ns on, ENR holds under 2.5 mV when EN rises and the release comes within 0.6 ns of the
100 ns case's. IBIAS is already up when EN rises here (in the tune bench it rises with EN), and
at tt and ff_cold the tank already rings before the seed (26–34 mV at tt, full swing at
ff_cold): t90 there is not the seed's.

## Layout

The core's pairs, coarse bank and bias network are drawn by klayout.db scripts (`make layout`;
the GDS is written to build/gds/ and never committed). All three pass DRC in the kit's KLayout
deck and in Magic's full rules, match their schematics in LVS, and are extracted with capacitance
(`signoff run signoff/gamlo_pairs.toml`, `signoff/gamlo_coarse.toml` and
`signoff/gamlo_bias.toml`, each with its own rows on the block alone). The nitride poly cut
(npc) over every poly contact is 0.1 µm or more beyond it (licon.15), a rule that the sign-off's
DRC does not report: the kit's sky130A.lydrc with its front-end rules on (KLayout 0.30.8, run
outside CI on the three GDS as now drawn) finds no licon.15; it does list licon.7, licon.12,
m3.3ab and m4.5ab items, which were not looked into. `make merged` turns Magic's
per-finger netlists into merged ones (layout/merge_fingers.py: equal fingers joined as m copies
with mult = m, so that each copy keeps its body-resistor network and the kit scales the shared
mismatch draw as for m fingers; the pairs' and the bias network's fingers pooled whatever their
orientation, the bias network's couplings under 1 fF grounded at each end). Each gives the same
figures as Magic's netlist on its own bench at tt (design notes, merged-finger extraction; the
drawn bias network's cost).

signoff/gamlo.toml runs the drawn coarse bank and bias network on their merged extractions; the
pairs run there from their schematic. On the drawn bias network the whole circuit first read a
tail filter residual of 0.96-2.48 % and swallowed the seed at three corners; the fixes are in the
design notes (the whole circuit on the drawn core; the damping's end against the seed on the drawn
core; loop CM margin on the drawn bias network). With the pairs drawn too every corner met every
tune row but ct_dip, but mismatch sample 3 at tt rang before the seed, so t90_mc and env_min_mc
had no value (signoff/pending, key layout).

| Block | Area | Wiring capacitance | Picture |
|---|---|---|---|
| gamlo_pairs (ABBA nfet and pfet pairs with dummies, coupling MIMs and gate resistors beside them, low-Vt damping switch in mirrored halves) | 54.80 × 101.01 µm = 5535 µm² | 543 fF | doc/gamlo_pairs.png |
| gamlo_coarse (binary MIM units with low-Vt switches and rail ties on the off plates, TP half mirrored onto TN) | 48.25 × 175.50 µm = 8468 µm² | 719 fF | doc/gamlo_coarse.png |
| gamlo_bias (rows by function: MIMs with XCT under the tail MT, mirrors, loop T and loop CM amplifiers under their dividers, sequencer n/p in shared columns with its four ramps, the tail filter's MOS capacitor and 4.8 MΩ resistor in four tapped quarters, the VBN, VBP and OCM filter capacitors with their followers, MIMs at the top) | 179.17 × 580.80 µm = 104062 µm² | 5737 fF | doc/gamlo_bias.png |

## Using it

You need these tools on PATH: `signoff` (the project's sign-off command), ngspice 45 with its
vlnggen script, Verilator and a C++ compiler, Python 3.11 with venv, Magic, Netgen and KLayout with
a Python that has its module (`$PYTHON_EXE`, default /opt/eda/bin/python3), and the sky130A kit
under `$PDK_ROOT`. `signoff` judges every figure against the specification's limits; only a last line
of **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not a
sign-off.

Run the main job, the whole oscillator at the typical corner (frequency, amplitude, start-up and
supply current at NOM, with the modulator running):

    make main

Run the tests (pytest on the measurement code, beside `signoff run` on each configuration in
signoff/; either failing fails the test):

    make test

Both commands make a Python virtual environment in build/venv (numpy, scipy, pytest) and compile
the controller for d_cosim (a Verilator library) first. While designing, run one bench at one corner with
`signoff sim signoff/gamlo.toml tune --corner tt --samples 0`, with build/venv/bin first on PATH so
that the post scripts find scipy. `make seedcheck` runs the tune bench
with the full seed and with half of it, at tt or at the corner given (`make seedcheck
CORNER=ss_cold`), to show whether the start grows from the seed; its last result is in
doc/design-notes.md.

`.ci/run` on a clean clone of commit ced8873 with an empty HOME took 53 min on 8 cores
(376 CPU-min; 56 min and 402 CPU-min on commit 1f31bb7, the same circuit), over the 45 min aimed at; it prints its own time at its end.
On commit 38e2cd1 (the same circuit and CI runs) on a later machine with 8 slower cores (2.0 GHz)
it passed in 122 min (919 CPU-min; a tune run up to 41 min, a dco run up to 43), over the
120 min at which CI is stopped. With tune and dco at 6.25 ps (commit 7b0e6c6, the loops benches
at 6.25 ps too) it took 89 min and 670 CPU-min on the same machine (a tune run 27-32 min, a dco
run about 30), and failed on a loops_hi margin (design notes, CI over its 120 min on a slower
machine). On commit ee48e95, with the loops benches back at 3.125 ps, it passed in 81 min
(589 CPU-min; a tune run up to 23 min, a dco run 22-25, a loops or loops_hi run 13-19). On commit
ee842ee (the gate bars' npc moved, every netlist as on ee48e95) it passed in 91 min and 648
CPU-min on the same machine, with the same figures. On commit d9a0fe4
(54 min, 390 CPU-min; the loops benches without the state before CN) a tune run took
13-19 min (188 CPU-min for its 14 runs: two 470 ns records a run, the ss_hot samples one of
400 ns), a dco run 14-17 min (140 CPU-min for 9), a loops or loops_hi run about 8 (61 CPU-min for
8); the drawn blocks' own configurations ran beside the whole circuit's. CI on commit d4568be, with
the bias network on its schematic and tune's records 550 ns, took 47 min (321 CPU-min): the drawn
bias network's folded resistors and wiring make each run dearer (design notes, the drawn bias
network's cost). `make crossings` runs the loops, loops_hi and tune benches at the four crossings of
signoff/crossings.toml, outside CI, and writes doc/crossings.md. `make powerup` runs the powerup
bench (signoff/powerup.toml) at the four corners with EN raised 0.5, 10, 20, 50 and 100 ns after
VDD is up (`make powerup PU_TEN=30n` for others), outside CI, into build/powerup.log.
