Design review
=============

The plan of GAMLO was reviewed before any circuit existed (R1–R11), the first circuit was reviewed
on its simulated records (R12–R17), the revised start state was reviewed by hand calculation
(R18–R21), and the circuit with its corners closed on the schematic was reviewed on a clean clone's
CI run and on the revised plan for bias noise and simulation cost (R22–R29), and a later check of
the loops in the circuit's states found R30, and a run from a supply ramp R31. Each row gives the
failing case, its severity, the fix, and the test or run that covers it in this project now. Where
no test covers a finding yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The tank is about 80 % MIM (±11.5 % at the cap corners, ±5 % in frequency), so a range
       built to 2.25–2.65 GHz at tt misses 2.36 GHz at ff_cold and 2.52 GHz at ss.
     - high
     - Range at tt of at most 2.18 to at least 2.72 GHz.
     - tune at tt prints f_lo_ghz and f_hi_ghz; the rows f_lo and f_hi run at every corner.
   * - R2
     - The tail gate charged from 20 µA takes 80–175 ns at ss_cold.
     - high
     - MR always a diode, an EN-gated 1:10 pre-mirror, the filter resistor bypassed for a start
       window.
     - tune's t90 at every corner, with IBIAS switched on together with EN.
   * - R3
     - The CM loop cannot slew VBP from the rail in time.
     - high
     - VBP follows VBN through a replica; the CM OTA drives a small correction device.
     - tune's t90 and loops' pm_cm at every corner.
   * - R4
     - A one-input headroom amplifier holds TAIL at its own VGS and caps the amplitude.
     - high
     - Loop T holds TAIL at VTREF (≈ VDD/7) from an EN-gated poly divider.
     - tune's amp_diff_v at ss_hot (row amp); tune writes v(TAIL) in its records.
   * - R5
     - The model equation had the wrong sign and no loss term.
     - high
     - ω² = 1/(LC) − (Rs/L)², C = Cmax − Σ b·ΔC from large-signal block benches.
     - Not covered yet: the model and its modelcheck bench are not written (pending).
   * - R6
     - Loop margins measured only at the DC start point miss the class-C state.
     - high
     - Each margin is the lower of the start-state .ac and the oscillating state's step response.
     - loops prints pm_cm_deg and pm_tail_deg as the lower of both.
   * - R7
     - The seed dies before the core has gain; a DC .ic across the coil is not a 1 mV seed.
     - high
     - A differential charge kick of at most 1 mV on the tank within 100 ps.
     - tune and dco inject the kick; ``make seedcheck`` (``CORNER=ss_cold``, tt by default)
       halves the seed. It fails on the schematic of commit d1c509b at tt: t90 moved 0.37 ns
       against 3.93 ns predicted, so the start at the lowest code does not come from the seed
       (R12, pending). tune refuses env_min_mv and t90 where the envelope falls under 1 µV.
   * - R8
     - The meters accepted a dead or never-started oscillator.
     - high
     - Crossings through a ±50 mV band; amplitude under 0.35 V or growth under 40 dB is an error.
     - pytest: a truncated record, a decaying seed-only record and a steady 20 mV sine must fail.
   * - R9
     - No logic acted in the whole-circuit run.
     - medium
     - The dco bench drives CF from gamlo_ctrl through d_cosim at 31 + 512/1024.
     - dco at every corner (rows idd, main_tt, main_all).
   * - R10
     - CI time did not close at 10 CPU-min per µs.
     - medium
     - Fine step inside the tune records, phase noise inside dco, short model records.
     - CPU time per simulated ns and the CI time are recorded in the design notes and README.
   * - R11
     - The phase-noise estimate left out the bias noise.
     - medium
     - Filter τ of at least 1 µs after the start window; pushing terms added to the estimate.
     - dco prints the parts of the .noise-based estimate.
   * - R12
     - The start state has no gain, so the seed dies and the start comes from round-off.
     - high
     - Revised start state: presets of VBN, VBP and the tail gate to their own start values,
       a CT clamp, and the tank damped by a 120 µm low-Vt switch until 12.5–13.3 ns after EN
       as drawn (the preset and the damping each end when an IBIAS ramp into a MOS capacitor
       crosses an inverter's threshold, not an RC), with a slow release edge; seed 13.5 ns
       after EN.
     - tune prints env_min_mv, pre_seed_mv and tau_growth_ns a code (own rows env_min,
       env_min_mc); a start from round-off, or a tank ringing before the seed (over 10 % of the
       seed, as half the peak-to-peak), is refused. Figures and status: README results table
       and signoff/pending.
   * - R13
     - The tank CM collapses during start-up at the slow corners.
     - high
     - Level-shifted CM amplifier inputs; correction device 8/96 of a pair nfet, sized for the
       worst imbalance found (doc/design-notes.md), its compensation capacitor preset with OCM.
     - tune prints ct_err_mv and ct_dip_mv (cycle-averaged CT from 40 ns after EN); own rows
       ct_err, ct_dip (and _mc). Figures and status: README results table and signoff/pending.
   * - R14
     - The tail filter does not settle, so amplitude and frequency drift.
     - high
     - Filter capacitor of its own, a half-size dummy on the bypass switch, and the release
       about 225 ns after EN, once TAIL has settled.
     - Own row filter_residual (met at every corner); tune refuses a final amplitude that drifts 1 % or more over 100 ns, or whose filter
       resistor carries over 0.5 % of the tail current (filter_residual_pct, gm/ID measured in
       the bench at the corner).
   * - R15
     - A fine step across one code change reads the drift.
     - medium
     - Step up and back, against the mean of the windows before and after.
     - tune steps CF 0 → 16 → 0 and 63 → 47 → 63 and prints step_khz and khz_per_100ns;
       pytest: a drifting synthetic record of known step, up and down.
   * - R16
     - The range was misplaced (2.329–3.112 GHz at tt).
     - high
     - Fixed tank capacitance raised and the coarse unit enlarged.
     - tune at tt (f_lo_ghz, f_hi_ghz); dco at tt (own row nom_freq).
   * - R17
     - The seed's charge was sized on the planned tank, not the simulated one.
     - low
     - Charge of 0.5 mV on the tank capacitance that an .ac probe in the deck finds at each
       code and corner (0.5 mV in dco, at NOM).
     - tune prints seed_mv (half the peak-to-peak the record shows in the 0.5 ns after the seed)
       a code and the worst, own row seed (README results table, signoff/pending).
   * - R18
     - A seed at EN decays 36 dB in 5 ns in the idle tank.
     - high
     - Seed at a fixed time after EN when the core has net gain.
     - tune and dco seed at 15.5 ns (13.5 ns after EN's 50 % point) and tune prints t_seed_ns
       and env_min_mv; on the drawn core the damping switch passes its threshold 12.5–13.3 ns
       after EN over the corners (scratch start-window decks, doc/design-notes.md), so the core
       has gain at the seed and nothing grows before it.
   * - R19
     - The bias cannot arrive in 5 ns from the pre-mirror alone.
     - high
     - Ratio-preserving boost or presets to the nodes' own start values.
     - tune prints TG, VBN, VTREF and the pfet VSG at the seed's time a code (tg_seed_lo_v,
       ...); the bias-only EN transient is bench/bias_settle.sp in signoff/gamlo_bias.toml (row
       bias_settle, the tail current within 2 % by 12 ns, on the drawn bias at every corner):
       missed (signoff/pending).
   * - R20
     - A plain 5T OTA cannot sense CT over the start transient at 1.71 V.
     - high
     - Level-shifted inputs: EN-gated 70 kΩ poly dividers take 2/7 of CT against VDD/7 into a
       pfet-input 5T amplifier; the correction device works both ways about OCM = VBN.
     - loops sweeps CT from 0.3 V to VDD − 0.3 V at every corner and prints cm_slope_min (own
       row cm_range, at least 1 µA/V).
   * - R21
     - The start margin was sized at the wrong corner and left out the pairs' own loss.
     - high
     - Pairs W = 96 µm (n and p), 1.15 pF couplings, 1.5 kΩ gate resistors, 3.2 mA tail, sized
       at ss_hot, the lower corner.
     - start (new bench) prints start_margin by .ac with the cross-coupling broken, at every
       corner (own row start_margin, at least 2); tune prints tau_growth_ns.

   * - R22
     - The fast bias passes its own noise to the core: the three bias nodes reach the core
       unfiltered at 1 MHz, and the .noise-based estimate reads −95.1 dBc/Hz at tt against −108.
     - high
     - After the release each node that reaches the core is filtered for its own term, the
       start unchanged: the tail gate 4.8 MΩ on about 9.5 pF, VBN 2.4 MΩ and VBP 4 MΩ on 20 pF
       MOS capacitors each, held at their nodes' voltages by followers until REL, and OCM held
       on 10 pF. The .noise-based estimate reads −115.1 dBc/Hz at tt on the schematic (VBN
       −121.3, VBP −121.6, TG −118.2, tank −130.0).
     - dco prints each term with its gate-node and bias-node noise, its pushing and its three
       largest devices at every corner and sample (rows pn, pn_mc, pn_stretch).
   * - R23
     - A filter inside a loop leaves that loop's own noise at 1 MHz: loop T has a gain near 5.5
       there, so VTREF's divider and the amplifier reach VBN whatever capacitor sits on it.
     - high
     - After the release each loop's dominant pole is its filter: gain at 1 MHz 0.03–0.09 for
       loop T and 0.08–0.10 for loop CM over the corners (crossovers near 100–170 kHz); loop T's
       nfet loads at L = 4 for flicker; loop CM's divider trimmed for its own offset.
     - loops and loops_hi print each loop's gain at 1 MHz at the start state and at the
       released operating point (gain_tail_1mhz_rel, gain_cm_1mhz_rel); dco prints the largest
       device parts of each node's noise (ngspice's per-device noise).
   * - R24
     - The pfet gate resistors' noise lies behind any VBP filter, and the bench read VBP at the
       far end of those resistors.
     - medium
     - Each term's noise is taken at the pair gates (the mean of GP1 and GP2, of GN1 and GN2);
       the pushing is resolved to 6–10 % of its size by Walsh-pattern current steps with the
       reference clock stopped, so |K| + 2σ no longer doubles it.
     - dco prints vn_*_gate_nv beside vn_*_node_nv and kpush_*_err_pct; pytest
       test_pushing_fit_known_answer and the dco cases of tests/test_post.py.
   * - R25
     - The release was an RC delay (166–308 ns over the corners) and fell inside dco's settled
       window at ss_hot.
     - high
     - REL is a ramp (20 µA into an nfet MOS capacitor), 216–224 ns after EN at tt, ss_cold and
       ff_cold; the tail filter's capacitor is precharged by a copy of its source, so its join
       and the release move TG by no step beyond the residual. Drawn, the filter resistors are
       RC lines: their inner joins are held by tap switches until REL, VBN's capacitor is held
       at the port's own voltage, and the bypass dummy is sized on the drawn network.
     - tune and dco print t_rel_ns and refuse a window that starts less than 50 ns after REL
       or a record where REL never rises (pytest cases in tests/test_post.py); tune prints
       filter_residual_pct (row filter_residual).
   * - R26
     - The loops bench could not show the states it named: its operating point had REL high,
       and at the lowest code in class C it might measure a loop without gain.
     - high
     - Four states at both code ends: the start state before CN by .ac with REL and the ENC
       ramp held low, the start state by .ac with REL held low, oscillating from EN with REL
       held low (current steps, 250 ns records), and the released state by .ac at the released
       operating point; a margin with an amplifier output device under
       100 mV is refused. The oscillating state after the release is not stepped: its filtered
       loops (crossovers near 100–170 kHz) settle in microseconds (signoff/pending, key
       loops_after_release).
     - loops (lowest code) and loops_hi (highest code) print pm and headroom for each loop and
       state; rows pm_cm and pm_tail (lowest code) and pm_cm_hi and pm_tail_hi are each the
       lowest of the four states, and pm_cm_precn and pm_cm_precn_hi hold loop CM before CN;
       pytest tests/test_loops_post.py.
   * - R27
     - CI ran 74 min at a fixed 2 ps step, and the extraction's per-finger instances would
       multiply it.
     - high
     - tune and dco at 6.25 ps, loops and loops_hi at 3.125 ps, every edge on its grid
       (tune and dco at 3.125 ps until CI ran 122 min on a slower machine); the ss_hot samples run the
       lowest code alone; dco's record cut to 615.75 ns; the loops bench's records cut by a
       third and its code ends run in parallel. The extraction: merged-finger netlists
       (layout/merge_fingers.py, `make merged`; the pairs' and bias network's fingers pooled,
       the bias network's couplings under 1 fF grounded), each equal to Magic's on its own
       bench at tt. signoff/gamlo.toml names the coarse bank's and the bias network's; the pairs
       run there from their schematic (signoff/pending, key layout: on their extraction
       mismatch sample 3 at tt rings before the seed). The transients' windows were cut too:
       tune's records 470 ns (the ss_hot samples' 400 ns), and the drawn blocks' own
       configurations run beside the whole circuit's.
     - `.ci/run` prints its time; the README states it; pytest tests/test_merge_fingers.py.
   * - R28
     - The pairs' own bench held the typical bias at every corner (6.24 mS at ss_cold for a
       bias the oscillator never has).
     - medium
     - The bench sinks 3.2 mA from TAIL and servos VBN and VBP at each corner.
     - gamlo_pairs row pairs_gneg at every corner (10.49–12.28 mS, met).
   * - R29
     - The off coarse switches see about 2.4–2.6 V between terminals, on 1.8 V devices.
     - high
     - Each off plate is tied to its own tank rail through a low-Vt transmission gate, so it
       sits at the tank CM with the MIM's share of the swing on top: 1.47-1.51 V across any
       two terminals of an off switch on the extraction. A first bias near VDD/2 through a weak
       pull-up failed in the oscillator (plates pumped below ground) and was reverted. The
       devices still over 1.89 V (the coarse drivers' inverters at 1.92 V at ff_cold) are listed in
       doc/design-notes.md.
     - bench/coarse_step.sp prints the peak across each switch at 1.6 V peak differential; own
       row coarse_vpeak in signoff/gamlo_coarse.toml (met).
   * - R30
     - Loop CM before CN, with no tracking load on VBPI: 39.9° at ff_cold.
     - medium
     - None adopted: three attempts failed (design notes); signoff/pending.
     - loops and loops_hi, rows pm_cm_precn and pm_cm_precn_hi.
   * - R31
     - A 10 ns supply ramp lifts ENR (XCDR) past its inverter's trip: EN 0.5 ns after VDD
       finds REL high, and nothing starts.
     - high
     - README: EN held low 50 ns after VDD is up.
     - `make powerup` (bench/powerup.sp), four corners.

Second review of the plan
-------------------------

A second review read the plan and the specification without simulating. Its three cases held for
the plan; each is listed here with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - t90 is taken against a final amplitude that has not settled: a tail filter still
       recovering from its start window hides a slow start behind a low "final" value.
     - high
     - The filter has its own capacitor and a dummy switch sized on the drawn network, and is
       released 227–236 ns after EN, once loop T and the tank CM have settled; the tune record
       runs to 470 ns with its final window at 350–400 ns.
     - tune prints filter_residual_pct (the voltage across the filter resistor at the record's
       end, as tail current, with the tail device's gm/ID measured at the corner) and refuses
       the final amplitude and t90 above 0.5 %; own row filter_residual at every corner; pytest
       test_tune_filter_residual_refuses_amplitude.
   * - 2
     - The steady-state test of loop T steps IBIAS behind the tail filter, whose τ of about
       1 µs hides ringing of loop T.
     - high
     - The step is a current into TAIL, after the filter, fitted on TAIL and VBN; pm_tail is the
       lower of that and the start state's .ac margin, each loop with the other closed.
     - loops at every corner (row pm_tail); pytest test_loops_post.
   * - 3
     - Nothing checks that the tank is held at VDD/2, and the correction range is small.
     - high
     - The CM amplifier senses level-shifted inputs and its correction device moves the replica
       both ways; the worst imbalance found is in the design notes.
     - tune prints ct_err_mv and ct_dip_mv; own rows ct_err and ct_dip at every corner and under
       mismatch (ct_dip still missed: signoff/pending).
