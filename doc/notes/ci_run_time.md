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
- The model bench shares its oscillator table between three ngspice processes, runs its pump, filter and detector decks beside the table and its oscillator noise beside the divider and noise decks. The vco bench runs two oscillator runs at a time, and only the band ends and the pushing pair, since the model bench's table already gives the local gain and amplitude over the lock ranges.
- The loop bench runs its settling run on its own to just past the reference step, beside the whole run, so that the ten transistor cycles start sooner. The other transistor benches run at nice 5, so the loop's runs get the cores first.

A clean-clone `.ci/run` of commit f2ede6c (loop bench substitute, model table and vco runs two at a time, vco bench still stepping the lock ranges) took 53.7 minutes: about 1 minute to build, 36.1 minutes for the specification group and 16.7 minutes for the faults. The loop runs started 11 minutes into the group, behind the runs of the rows before them, and took 23.4 to 23.7 minutes each. In the faults, the model bench ran at every corner beside the vco bench at every corner.

A clean-clone run of commit 486bb2d (all of the above except the model bench's third process and its oscillator noise beside the divider) took 61.2 minutes: 38.1 minutes for the specification group and about 22 minutes for the faults, with a model bench run by hand beside its last 6 minutes. Each fault's copy gets 8 / 3 = 2 of signoff's cores, so the model bench of filter_r1_half ran its three corners in two rounds, 11.6 minutes for tt and ss_hot beside the vco runs of bank_bits_crossed, then ff_cold alone.

The clean-clone run after commit 9820f11 (the model bench's third process and its oscillator noise beside the divider) took 52.5 minutes.

The drawn bank then came into every bench that holds the oscillator. A clean-clone run of commit 5dabfab, with the extraction as Magic writes it, took 71.5 minutes: 58.5 for the specification group and 11 for the faults. Each oscillator deck ran about 37% slower, and the model and loop benches, which start last, took 34 to 37 minutes a corner. The loop configuration now simulates the reduced netlist of `make extract`, whose decks run within 2% of the schematic's (note on the drawn bank's wiring), and the crossed-bits fault moved to the bank's own configuration, where the bank bench catches it in seconds instead of the vco bench at every corner. A clean-clone run of commit c5b02b2 took 45.5 minutes: under 2 minutes for the build and the bank's configuration, 36.8 for the specification group and 7.8 for the faults. The loop runs started 9 to 10 minutes into the group and took 23.6 to 26.1 minutes. A clean-clone run of commit a07c224, the same design with its file parsing shared, gave the same figures in 54.1 minutes: 43.2 for the specification group and 9.7 for the faults. Runs of one design on this machine therefore spread by about 9 minutes.

## Still open

The run is under the limit of 60 minutes, with little margin in the slower of the two runs, and over the aim of 30. The specification group is bound by the cores, and the loop bench starts behind the runs of the rows before it and takes about 24 minutes a corner (band search, fit, settling and reference-step runs, ten transistor cycles and the block measurements). The item stays in the pending list as ci_time.
