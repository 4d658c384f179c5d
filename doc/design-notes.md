# Design notes

These notes record each design failure met on GAMLO, with its cause and fix, and each attempt at a
limit that is still missed. Figures name the run that made them; all are from the schematic
(kit devices with junction areas and estimated wire loads) unless a note says otherwise.

## Simulation cost

A whole-circuit transient at tt costs 0.32 to 0.35 CPU-s per simulated ns with one ngspice thread
(three 130 ns runs of the static-code circuit took 39 to 43 s each; a tune run, two 350 ns records,
took 246 s of CPU).

## Tuning range misplaced

The first circuit ran from 2.329 to 3.112 GHz at tt, with NOM near 2.66 GHz, so the lowest code
could not reach 2.36 GHz at ff_cold. The tank lacked about 0.34 pF of fixed capacitance, and the
coarse bank's span below NOM was too small to put NOM at 2.44 GHz with the lowest code at or below
2.18 GHz. The fixed MIM was enlarged from 22 to 25.3 µm square (1.29 pF) and the coarse unit MIM
from 8.2 to 8.4 µm square. Three 130 ns transients at tt with static codes (lowest, NOM with CF 32,
highest; frequency over 100–130 ns) then read 2.164, 2.442 and 2.796 GHz, inside the plan's
budget of at most 2.18 and at least 2.72 GHz at tt.

## Tune bench refused the lowest-code record

The whole circuit oscillates at both code ends, but the lowest-code record kept falling in
amplitude (−2.4 % over the 100 ns before 250 ns at tt, signoff sim of tune after the range was
re-centred; the meter demands under 1 %), so the tune post-processor gave no figures. The tail
filter (τ near 1 µs) recovers from its bypass switch's charge injection at the end of the start
window, which the tail gate takes with no capacitor of its own.

## Start-up at the lowest code grows from a residue

In the same 130 ns run at the lowest code, the 1 mV seed at EN decays to 0.2 µV by 30 ns, while the
tail is still in triode (TAIL near 0.05 V) with the pair gates preset to CT; growth starts near
40 ns with τ ≈ 3.8 ns, and the envelope reaches 0.9 V only near 105 ns. The start state has no net
gain when the seed arrives. This is left for the start-state redesign and stands in
signoff/pending under t90.
