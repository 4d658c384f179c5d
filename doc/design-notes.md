# Design notes

## Tune bench at tt, lowest code, first run
The whole circuit oscillates at both code ends, but the lowest-code record was still moving 2.5 % in amplitude over the 100 ns before 250 ns (the meter demands under 1 %), so tune_post raised an error and gave no figures. Cause not yet traced: the tail filter (tau near 1 us) is still settling after the start window. Fix pending.
