# GAMLO

GAMLO is a 2.4 GHz digitally controlled LC oscillator for the Bluetooth Low Energy radio of a
wearable sensor patch, in SkyWater SKY130 (sky130A). Its core is a complementary class-C pair with
dynamic bias: the nfet and pfet cross-coupled pairs start with their gates near the drains for high
gm, and two bias loops then lower the gate bias so that the devices conduct in short pulses at full
tank swing. Its main figure is start-up to 90 % of full amplitude within 150 ns of EN at every
corner. It runs from 1.71 to 1.89 V, from −20 to 85 C, and is tuned by a 4-bit coarse MIM bank,
a 5-bit medium and a 6-bit fine MOS-capacitor bank. A MASH 1-1-1 modulator dithers a 10-bit
fractional word onto the fine bank from the 32 MHz reference clock.

## Block diagram

```
 IBIAS 20 uA ─►┌──────────────────── gamlo_bias ──────────────────────┐◄── EN
               │ MR diode ─ pre-mirror 1:10 (EN) ─ RC filter ─► MT tail │
               │ loop T: TAIL held at VTREF by moving VBN               │◄── CT (coil centre tap)
               │ VBP from a replica that tracks VBN                     │
               │ loop CM: 2/7 CT against VDD/7 ─► two-way correction    │
               │ start: presets, CT clamp, DAMP to 11.4 ns (IBIAS ramp) │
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
| bench/ | ngspice testbenches: tune, dco, loops and loops_hi (one code end each, their circuit in loops_tb.inc), start; the drawn blocks' own benches pairs_gm, coarse_step and bias_settle |
| layout/ | klayout.db scripts of the drawn blocks (gamlo_pairs, gamlo_coarse, gamlo_bias); `make layout` writes build/gds/ |
| meas/ | measurement code (Python): frequency meter, envelope, t90, fine step, phase-noise estimate, loop margins |
| tests/ | pytest cases of the measurement code; self-made inputs in tests/cases/ |
| signoff/ | sign-off configurations (gamlo.toml; gamlo_pairs.toml, gamlo_coarse.toml and gamlo_bias.toml for the drawn blocks; crossings.toml, outside CI), the locked limits and corners, and the list of open items (pending) |
| doc/ | design review table, design notes, the crossings record and the layout pictures |

## Results

Every figure of signoff/gamlo.toml below is from `.ci/run` on a clean clone of commit 4226b7a
(40 min on 8 cores, 230 CPU-min), which runs `signoff run` on each configuration: signoff/gamlo.toml on the schematics,
and the drawn pairs, coarse bank and bias network in their own configurations on their extraction
(the figures of those rows are from the runs named in doc/design-notes.md). Every transient runs
at a fixed 3.125 ps step. The phase-noise figures are .noise-based estimates. signoff/pending gives
the reason for every miss.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Frequency at the lowest code | ≤ 2.36 GHz | 2.295 GHz | ff_cold (every corner) | schematic | met |
| Frequency at the highest code | ≥ 2.52 GHz | 2.639 GHz | ss_cold (every corner) | schematic | met |
| Lowest code, mismatch | ≤ 2.36 GHz | 2.167 GHz | tt, 5 samples | schematic | met |
| Highest code, mismatch | ≥ 2.52 GHz | 2.764 GHz | tt, 5 samples | schematic | met |
| Start-up to 90 % (t90) | ≤ 150 ns | 40.86 ns | tt (every corner) | schematic | met |
| t90, mismatch | ≤ 150 ns | 41.75 ns | tt, 5 samples | schematic | met |
| Final amplitude, lowest code | ≥ 0.7 V | 0.8286 V | ss_hot | schematic | met |
| Final amplitude, mismatch | ≥ 0.7 V | 0.7724 V | ss_hot, 5 samples | schematic | met |
| Supply current at 2.44 GHz | ≤ 5.0 mA | 4.661 mA | tt | schematic | met |
| Supply current, mismatch | ≤ 5.0 mA | 4.748 mA | tt, 5 samples | schematic | met |
| Buffer output amplitude (main_tt) | ≥ 0.3 V | 1.057 V | tt | schematic | met |
| Buffer output amplitude (main_all) | ≥ 0.3 V | 1.009 V | ff_cold (every corner) | schematic | met |
| Fine step, 16 codes up and back | 20–150 kHz | 27.26 kHz | ss_cold (every corner) | schematic | met |
| Fine step, mismatch | 20–150 kHz | 67.37 kHz | tt, 5 samples | schematic | met |
| Phase noise at 1 MHz (.noise-based estimate) | ≤ −108 dBc/Hz | −104.6 dBc/Hz | tt | schematic | pending |
| Phase noise, mismatch (.noise-based estimate) | ≤ −108 dBc/Hz | −101.4 dBc/Hz | tt, 5 samples | schematic | pending |
| Loop CM phase margin, lowest of three states and both codes | ≥ 45° | 53.32° | ss_cold (every corner) | schematic | met |
| Loop T phase margin, lowest of three states and both codes | ≥ 45° | 69.60° | ss_hot (every corner) | schematic | met |
| NOM within half a coarse step of 2.44 GHz (own) | ≤ 17.5 MHz | 4.944 MHz | tt | schematic | met |
| Envelope minimum after the seed (own) | ≥ 0.1 mV | 0.3025 mV | ss_cold (every corner) | schematic | met |
| Envelope minimum, mismatch (own) | ≥ 0.1 mV | 0.3053 mV | tt, 5 samples | schematic | met |
| Seed the record shows (own) | ≤ 1 mV | 0.515 mV | tt (every corner) | schematic | met |
| Start margin, lowest code (own) | ≥ 2 | 1.844 | ss_hot | schematic | pending |
| Final tank CM from VDD/2 (own) | ≤ 30 mV | 28.63 mV | ss_hot (every corner) | schematic | met |
| Final tank CM, mismatch (own) | ≤ 30 mV | 12.68 mV | tt, 5 samples | schematic | met |
| Tank CM excursion after 40 ns (own) | ≤ 60 mV | 147.4 mV | ss_hot (every corner) | schematic | pending |
| Tank CM excursion, mismatch (own) | ≤ 60 mV | 119.8 mV | tt, 5 samples | schematic | pending |
| CM amplifier input range, least slope (own) | ≥ 1 µA/V | 20.47 µA/V | ss_cold (every corner) | schematic | met |
| Tail filter residual at the record's end (own) | ≤ 0.5 % | 0.245 % | ss_cold (every corner) | schematic | met |
| Pairs' start-state negative conductance (gamlo_pairs.toml) | ≥ 9 mS | 10.49 mS | ss_hot | extracted pairs | met |
| Coarse bank step per LSB (gamlo_coarse.toml) | 50–80 fF | 53.1–71.3 fF | every corner | extracted bank | met |
| Coarse bank branch Q at code 0 (gamlo_coarse.toml) | ≥ 30 | 30.8 | ss_hot | extracted bank | met |
| Coarse bank peak across an off switch (gamlo_coarse.toml) | ≤ 1.89 V | 2.534 V | ff_cold | extracted bank | pending |
| Bias: tail current within 2 % by 12 ns (gamlo_bias.toml) | ≤ 12 ns | 81.1 ns | ss_cold | extracted bias | pending |

Each loop's margin is the lowest of the start state (.ac with the release held low), the oscillating
state before the release and the oscillating state after it, at both code ends. The release comes
216–225 ns after EN at the corners (205–242 ns over the mismatch samples). The phase-noise
estimate's parts at tt: tank −129.9 dBc/Hz, VBP −106.3 (32.0 nV/√Hz at the pfet gates), VBN −111.2
(45.1), tail gate −114.8 (2.5), each bias term from its noise at the pair gates and its pushing
taken as |K| + 2σ (K resolved to 2.8–3.9 % of its size at tt).

The model, the logic's bench, reset test and flow are not built yet, and their rows stand in
`signoff/pending`. The crossings of the specification's ranges: doc/crossings.md holds the run on
commit bcbcc01; on this circuit only the tune runs at the crossings finished (design notes,
crossings), so the crossings stand in signoff/pending.

## Layout

The core's pairs, coarse bank and bias network are drawn by klayout.db scripts (`make layout`;
the GDS is written to build/gds/ and never committed). All three pass DRC in the kit's KLayout
deck and in Magic's full rules, match their schematics in LVS, and are extracted with capacitance
(`signoff run signoff/gamlo_pairs.toml`, `signoff/gamlo_coarse.toml` and
`signoff/gamlo_bias.toml`, each with its own rows on the block alone). `make merged` turns Magic's
per-finger netlists into merged ones (layout/merge_fingers.py: equal fingers joined as m copies
with mult = m, so that each copy keeps its body-resistor network and the kit scales the shared
mismatch draw as for m fingers; the pairs' and the bias network's fingers pooled whatever their
orientation, the bias network's couplings under 1 fF grounded at each end). Each gives the same
figures as Magic's netlist on its own bench at tt (design notes, merged-finger extraction; the
drawn bias network's cost).

signoff/gamlo.toml runs the drawn coarse bank; the pairs and the bias network run there from
their schematics. On the previous drawing of the bias network the whole circuit's tail filter
residual read 0.53–0.62 % at ss_hot and ss_cold and its damping ended 1.9 ns late; on the drawn
pairs the mismatch draws of the pairs and bias change, and one sample swallowed its seed and two
read ct_err over 30 mV (design notes, the drawn bias network and the drawn pairs in the whole
circuit). The redrawn bias network with its filters has not been run in the whole circuit on its
extraction. All of this stands in signoff/pending (key layout).

| Block | Area | Wiring capacitance | Picture |
|---|---|---|---|
| gamlo_pairs (ABBA nfet and pfet pairs with dummies, coupling MIMs and gate resistors beside them, low-Vt damping switch in mirrored halves) | 54.80 × 101.01 µm = 5535 µm² | 543 fF | doc/gamlo_pairs.png |
| gamlo_coarse (binary MIM units with low-Vt switches and rail ties on the off plates, TP half mirrored onto TN) | 48.25 × 175.50 µm = 8468 µm² | 719 fF | doc/gamlo_coarse.png |
| gamlo_bias (rows by function: MIMs with XCT under the tail MT, mirrors, loop T and loop CM amplifiers under their dividers, sequencer n/p in shared columns with its four ramps, the tail filter's MOS capacitor and 4.8 MΩ resistor, the VBN, VBP and OCM filter capacitors with their followers, MIMs at the top) | 179.2 × 582.0 µm = 104268 µm² | 5577 fF | doc/gamlo_bias.png |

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

Run the tests (pytest on the measurement code, then `signoff run` on each configuration in
signoff/):

    make test

Both commands make a Python virtual environment in build/venv (numpy, scipy, pytest) and compile
the controller for d_cosim (a Verilator library) first. While designing, run one bench at one corner with
`signoff sim signoff/gamlo.toml tune --corner tt --samples 0`, with build/venv/bin first on PATH so
that the post scripts find scipy. `make seedcheck` runs the tune bench
with the full seed and with half of it, at tt or at the corner given (`make seedcheck
CORNER=ss_cold`), to show whether the start grows from the seed; its last result is in
doc/design-notes.md.

`.ci/run` on a clean clone of commit 4226b7a with an empty HOME took 40 min on 8 cores
(230 CPU-min), every bench on the schematics; it prints its own time at its end. The longest
single run is the loops bench (two code ends, eight records, about 25 CPU-min a corner); signoff
starts it after the tune and dco runs, so its four runs end CI. A whole-circuit transient at 3.125 ps costs about 0.5
CPU-s per simulated ns; tune takes about 9 CPU-min at tt and dco about 9. On Magic's extracted
pairs and coarse bank a tune run took 18.2 CPU-min at tt, on the merged-finger netlists 10.0
(`make merged`, design notes). `make crossings` runs the loops and tune benches at the four
crossings of signoff/crossings.toml, outside CI, and writes doc/crossings.md.
