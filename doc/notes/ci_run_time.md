# CI run time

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

## Budget in core-minutes

A machine may have only 2 cores, and a CI run that has not finished in 120 minutes does not land, so the whole run is budgeted by its CPU: at most 150 core-minutes (aim 100), never over 200. On 8 cores the run above was bound by the cores the whole way and used about 350 core-minutes (clean clone of commit e637a36, from the machine's CPU counters), which would take 175 minutes or more on 2 cores. Every run below is a clean clone of main beside shared/, started as

    d=$(mktemp -d); git clone -q . "$d/main" && ln -s "$(realpath ../shared)" "$d/shared" && cd "$d/main" && HOME=$(mktemp -d) CI=true /usr/bin/time -f "%e s wall, %U s user, %S s system" bash .ci/run

on this machine's 8 cores, and `.ci/run` prints the same total from bash's `times` as its last figure line. Each bench prints cpu_minutes (its own CPU and that of every run it waited for) beside wall_minutes, and the table takes them from the benches' command.log files.

| bench | runs | e637a36 (by bench, one tt run each) | b921cf7 | a355c94 | ce7817f |
|---|---|---|---|---|---|
| loop | 3 corners | 44.9 a run, about 135 | 16.1, 15.3, 16.1 (47.5) | 14.1, 14.1, 14.2 (42.4) | 19.1, 19.0, 19.1 (57.2) |
| model | 3 corners | 18.4 a run, about 55 | 12.1, 11.7, 14.6 (38.5) | 10.4, 10.1, 12.7 (33.1) | 14.5, 13.9, 16.7 (45.1) |
| model, fault filter_r1_half | 3 corners | about 55 | 12.4, 12.7, 15.6 (40.7) | 8.8, 8.6, 10.7 (28.2) | 13.6, 13.4, 16.8 (43.7) |
| pfd_cp | 3 corners and 10 samples at tt | 2.7 a run, about 35 | 2.1 to 2.9 a run (30.3) | 1.7 to 2.5 a run (26.8) | 2.5 to 3.2 a run (34.4) |
| phase_noise | 3 corners | 11.7 a run, about 35 | 7.4, 5.1, 7.6 (20.0) | 6.5, 4.8, 6.7 (17.9) | 8.7, 5.9, 8.9 (23.6) |
| vco | 3 corners | 7.2 a run, about 22 | 4.5, 4.2, 4.5 (13.2) | 3.9, 3.7, 3.9 (11.5) | 5.0, 4.8, 5.1 (14.8) |
| build, unit tests, bank configuration, lpf, logic and its fault | | | about 8 | about 7 | about 10 |
| whole run | | about 350 | 198.3 (32.4 minutes wall) | 167.1 (27.2 minutes wall) | 228.8 (39.2 minutes wall) |

The e637a36 figures per run are one `signoff sim` of each bench at tt on that commit; the run totals multiply them out. Between b921cf7 and a355c94 only the oscillator window changed, which takes an eighth off the oscillator decks, yet every bench ran 10 to 15% faster, the detector and pump bench too. Commit ce7817f changed no deck (the loop scripts share one block step, and the crossing search one loop), and its run printed every figure of a355c94's to the last digit, yet every bench took 30 to 40% more CPU. The same run therefore spreads from 167 to 229 core-minutes on this machine, with the host's load and not with the design. Commit b921cf7's run ended in SIGNOFF FAIL of the bank's configuration, because the two bank faults drew the bank at the same time (note on the bank drawing that failed in one fault copy); its gamlock configuration gave SIGNOFF OPEN with both faults caught.

## What was done

- One oscillator test circuit, and one run definition for it, in every bench that measures the oscillator (note on the one oscillator test circuit). The loop bench's band search and the behavioural oscillator share the model's own block runs, and the chain and fit decks are gone (note on the loop bench within the CI budget).
- The loop bench's settling run is one run, not one to the step and another through it. The dividers are released at 6 ns and the slice is 12.5 ns. The behavioural runs step at most 20 ps.
- The phase_noise bench and the model bench's oscillator noise take a lighter kick run and both .noise frequencies in one call (note on the phase_noise bench's cost).
- The vco bench's runs are 3.0 ns, and its currents are averaged over whole cycles (note on the vco bench on the test circuit).
- Oscillator runs take their frequency from 2.5 ns on, once the amplitude has settled, which cut an eighth off every oscillator deck.

## Levers measured and not taken

- The behavioural runs at 25 and 40 ps steps, and 40 ps with trtol 1: settled_ps moved by 0.26 to 2.7 ps (note on the loop bench within the CI budget).
- The pfd_cp staircase at larger steps, one settling cycle instead of two, a two-point fit and a calibration at 50 ps steps: each moved the static error by more than 0.1 ps or the spur by more than 0.2 dB (note on the pfd_cp bench's cost).
- The phase_noise bench with 8 bias points, later kicks, one tank run for both targets, and shorter sweeps: each moved pn_1mhz_dbc by more than 0.2 dB, or would by its sum (note on the phase_noise bench's cost).
- One detector run in the model's block measurements in place of two, with the pump current for the slope: the zero-charge offset moved by 0.46 ps at ss_hot and 0.75 ps at ff_cold, and the both-on time by 0.7 and 0.9%.
- KLU in the transient decks: 3 to 4% faster on an oscillator deck and on the loop slice, with the same figures; not worth a change.
- A current pulse in place of the 50 mV kick: the amplitude rose monotonically but settled no sooner.

## Rows that moved

Against the clean-clone run of commit c5b02b2 (the README's figures before this work), these rows moved by more than 1% (0.1 ps for phase error, 0.2 dB for noise and spur) in the run of a355c94. Every row that was met is still met.

| row | c5b02b2, tt / ss_hot / ff_cold | a355c94 | cause |
|---|---|---|---|
| lock_typical, lock_corners | 1.08 / 1.03 / 0.39 ps | 0.90 / 0.75 / 0.64 ps | the behavioural oscillator follows the model's curve of the one test circuit and the preset vctrl is where that curve crosses 6.4 GHz (0.563, 0.595 and 0.644 V against 0.581, 0.606 and 0.651 V), and the settling run steps 20 ps |
| model_phase_step | 9.2 / 14.2 / 9.9% | 11.6 / 14.7 / 11.0% | the model runs on its own parameter file, so the comparison now covers the oscillator's measured curve and the divider delay of the block runs |
| model_reference_step | 17.4 / 18.0 / 16.1% | 17.0 / 18.2 / 15.6% | as model_phase_step |
| cold_lock | 10.9 / 11.5 / 11.1 µs | 11.06 / 11.52 / 11.19 µs | the table of the test circuit moves the lock points, and the settling part at tt grows from 0.21 to 0.37 µs |

In the run of b921cf7, whose table took the frequency over 3 to 4 ns, cold_lock at ff_cold was 13.5 µs: at 200 MHz the search counted one band further (12.0 µs of search against 9.6), because its last two bands fell on the same side of the target. With the window of 2.5 to 3.5 ns it is 11.19 µs again.

## Still open

The budget is not held. The design of a355c94 used 167 and 229 core-minutes in two clean-clone runs, over the 150 of the budget in both and over the 200 that no run may exceed in the second. On 2 cores the second would take about 115 minutes, too close to the 120 within which a run must land, and on 8 cores it took 39 minutes against the 30 that the budget keeps. The shares above show where the CPU is bound:

- The model bench runs six times, at three corners and again for the fault filter_r1_half, which must move a row of the model and so reruns bandwidth_low's bench at every corner. Two thirds of each run is the oscillator table, 87 points at tt of 3.5 ns each, one per 0.1 V step of every band near the lock window, which the bandwidth and margin rows need at every lock point.
- The loop bench's settling run (5.6 to 6.2 CPU minutes) and its ten transistor cycles (4.7 to 5.1) are the specification's two-run substitute at every corner.
- The detector and pump bench runs thirteen times, ten of them the mismatch samples of the static error and spur rows.

Each remaining lever that we measured moved a row's figure by more than the 1% (0.1 ps, 0.2 dB) that a cost cut may move it. What is left to weigh is in the structure of the benches: fewer oscillator runs in the model's table (its 0.1 V steps in bands whose ends lie outside the window), one detector run in the block measurements with a better first guess, and the ten transistor cycles started sooner after release. The item stays in the pending list as ci_time with the figures of the three runs.
