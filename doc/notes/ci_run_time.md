# CI over its time limit

## Symptom

A clean-clone `.ci/run` on a machine of 8 cores took 3 minutes to build and then started the sign-off run. After 24 minutes the vco, phase_noise, pfd_cp, lpf and logic benches had finished at every corner, while the model bench and the loop bench had only started 9 to 12 minutes into the run. Under that load the loop bench projected its transistor phase-step run at 62.6 minutes at tt, over the bench's 60-minute limit. The run was stopped after 30 minutes, before the model and loop figures and the faults, so it gave no verdict.

## Cause

- signoff starts the runs in the order of the specification's rows, with as many at once as the machine has cores, so the oscillator, phase-noise, detector and pump (ten samples) and model runs start before the loop's. The bench order in the configuration does not change this.
- Every corner of every bench runs at once, so each ngspice process gets a share of a core. The loop's 400 ns transistor run took about 15 minutes alone and three times as long beside the rest of the run.
- The phase_noise bench took 31 minutes a corner at tt before its tank runs were shared between the bands of one target (9 minutes after).
- The faults rerun their rows' benches at every corner after the specification group: the vco bench for bank_bits_crossed and the model bench for filter_r1_half.

## Fix

- The phase_noise bench runs its tank kicks and 16-point .noise once for each target frequency.
- The loop bench takes the two-run substitute for the lock rows as well (note on the lock rows missed at the end of a 400 ns transistor run). The whole-transistor run is the make target `loop-transistor`.
- The model bench shares its oscillator table between two ngspice processes and runs its pump, filter and detector decks beside it. The vco bench runs two oscillator runs at a time, and only the band ends and the pushing pair, since the model bench's table already gives the local gain and amplitude over the lock ranges.

A clean-clone `.ci/run` of commit f2ede6c (loop bench substitute, model table and vco runs two at a time, vco bench still stepping the lock ranges) took 53.7 minutes: about 1 minute to build, 36.1 minutes for the specification group and 16.7 minutes for the faults. The loop runs started 11 minutes into the group, behind the runs of the rows before them, and took 23.4 to 23.7 minutes each. In the faults, the model bench ran at every corner beside the vco bench at every corner.

## Still open

RUN2
