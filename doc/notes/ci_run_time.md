# CI over its time limit

## Symptom

A clean-clone `.ci/run` on a machine of 8 cores took 3 minutes to build and then started the sign-off run. After 24 minutes the vco, phase_noise, pfd_cp, lpf and logic benches had finished at every corner, while the model bench and the loop bench had only started 9 to 12 minutes into the run. Under that load the loop bench projected its transistor phase-step run at 62.6 minutes at tt, over the bench's 60-minute limit. The run was stopped after 30 minutes, before the model and loop figures and the faults, so it gave no verdict.

## Cause

- signoff starts the benches in the order of the configuration, and the two longest benches stood last.
- Every corner of every bench runs at once, so each ngspice process gets a share of a core. The loop's 400 ns transistor run takes about 15 minutes alone and three to four times that beside the rest of the run.
- The phase_noise bench took 31 minutes a corner at tt before its tank runs were shared between the bands of one target (9 minutes after).
- The faults rerun their rows' benches at every corner after the specification group: the vco bench for bank_bits_crossed and the model bench for filter_r1_half.

## Fix

- The loop and model benches come first in `signoff/gamlock.toml`.
- The phase_noise bench runs its tank kicks and 16-point .noise once for each target frequency.
- The loop bench takes the two-run substitute for the lock rows as well (note on the lock rows missed at the end of a 400 ns transistor run). The whole-transistor run is the make target `loop-transistor`. The bench now takes 24.5 to 26.1 minutes a corner beside two or three other benches, against 46.7 to 52.4 before.
- The model bench shares its oscillator table between two ngspice processes, and the vco bench runs two oscillator runs at a time. At tt, run by hand beside the loop benches, the model bench took 9.4 minutes against 13.2 and the vco bench 7.1 against 12.3, with the same figures.

## Still open

The whole run is expected to take about 45 minutes, under the limit of 60 but over the aim of 30. The item stands in the pending list as ci_time until a clean-clone run gives its time.
