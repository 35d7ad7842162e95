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

| bench | runs | e637a36 (by bench, one tt run each) | b921cf7 | a355c94 | ce7817f | 519435b | 07d0485 | 1b27d98 | 1b27d98, second run |
|---|---|---|---|---|---|---|---|---|---|
| loop | 3 corners | 44.9 a run, about 135 | 16.1, 15.3, 16.1 (47.5) | 14.1, 14.1, 14.2 (42.4) | 19.1, 19.0, 19.1 (57.2) | 17.6, 16.7, 17.2 (51.4) | 18.7, 17.9, 18.7 (55.3) | 12.0, 11.8, 12.5 (36.3) | 15.4, 15.0, 15.8 (46.3) |
| model | 3 corners | 18.4 a run, about 55 | 12.1, 11.7, 14.6 (38.5) | 10.4, 10.1, 12.7 (33.1) | 14.5, 13.9, 16.7 (45.1) | 10.3, 9.6, 12.1 (32.0) | 11.1, 10.5, 13.5 (35.0) | 8.1, 7.7, 9.5 (25.2) | 9.4, 8.8, 11.3 (29.5) |
| model, fault filter_r1_half | 3 corners | about 55 | 12.4, 12.7, 15.6 (40.7) | 8.8, 8.6, 10.7 (28.2) | 13.6, 13.4, 16.8 (43.7) | 8.2, 7.6, 10.0 (25.8) | 11.2, 10.8, 13.4 (35.4) | 7.6, 7.2, 9.2 (24.0) | 8.1, 7.5, 9.5 (25.1) |
| pfd_cp | 3 corners and 10 samples at tt | 2.7 a run, about 35 | 2.1 to 2.9 a run (30.3) | 1.7 to 2.5 a run (26.8) | 2.5 to 3.2 a run (34.4) | 2.1 to 2.8 a run (29.9) | 1.8 to 2.5 a run (27.6) | 1.7 to 2.6 a run (24.4) | 1.5 to 2.3 a run (24.5) |
| phase_noise | 3 corners | 11.7 a run, about 35 | 7.4, 5.1, 7.6 (20.0) | 6.5, 4.8, 6.7 (17.9) | 8.7, 5.9, 8.9 (23.6) | 6.3, 4.8, 6.7 (17.7) | 6.0, 4.2, 6.2 (16.4) | 5.5, 3.6, 5.4 (14.4) | 4.9, 3.3, 5.1 (13.3) |
| vco | 3 corners | 7.2 a run, about 22 | 4.5, 4.2, 4.5 (13.2) | 3.9, 3.7, 3.9 (11.5) | 5.0, 4.8, 5.1 (14.8) | 3.5, 3.3, 3.5 (10.3) | 3.3, 3.1, 3.3 (9.7) | 2.6, 2.5, 2.7 (7.8) | 2.2, 2.1, 2.2 (6.4) |
| flow | no corners | | | | | | | 6.4 | 8.0 |
| build, unit tests, bank configuration, lpf, logic and its fault | | | about 8 | about 7 | about 10 | about 8 | about 9 | about 8 | about 9 |
| whole run | | about 350 | 198.3 (32.4 minutes wall) | 167.1 (27.2 minutes wall) | 228.8 (39.2 minutes wall) | 174.8 (30.6 minutes wall) | 188.0 (32.5 minutes wall) | 146.1 (23.1 minutes wall) | 162.5 (26.9 minutes wall) |

The e637a36 figures per run are one `signoff sim` of each bench at tt on that commit; the run totals multiply them out. Between b921cf7 and a355c94 only the oscillator window changed, which takes an eighth off the oscillator decks, yet every bench ran 10 to 15% faster, the detector and pump bench too. Commit ce7817f changed no deck (the loop scripts share one block step, and the crossing search one loop), and its run printed every figure of a355c94's to the last digit, yet every bench took 30 to 40% more CPU. The same run therefore spreads from 167 to 229 core-minutes on this machine, with the host's load and not with the design. Commit b921cf7's run ended in SIGNOFF FAIL of the bank's configuration, because the two bank faults drew the bank at the same time (note on the bank drawing that failed in one fault copy); its gamlock configuration gave SIGNOFF OPEN with both faults caught.

Commit 519435b takes the oscillator runs to 3.0 ns, saves only the vectors that each oscillator, divider, ISF and vco deck reads, merges the bank's parallel resistors and capacitors, and starts the detector runs sooner (below). Its run was green, and its figures moved from a355c94's by no more than the allowed 1% (0.1 ps for phase error, 0.2 dB for noise and spur). It used 174.8 core-minutes, more than a355c94's 167.1. The pfd_cp bench, whose decks did not change, took 29.9 core-minutes against 26.8, so the host was about 12% slower during this run. Scaled by that, the run stands near 157 against 167. Commit 07d0485 changed only documents, and its run printed every figure of 519435b's to the last digit in 188.0 core-minutes. In that run the fault's three model runs took 35.4 core-minutes against 25.8, while the unchanged pfd_cp bench took less than before. The two long runs of the loop bench, the settling run and the ten transistor cycles, did not change either, and took 401 to 410 and 358 to 396 CPU seconds against 265 and 258 when each ran with little beside it.

Commit 1b27d98 moves every computation of the bench scripts from awk into `pllmeasure` and adds the flow bench. Both of its clean-clone runs were green and printed every figure of 07d0485's to the last digit (692 figure lines in the 26 bench logs, the time figures left out), with the four flow rows beside them. The first used 146.1 core-minutes and the second 162.5. The flow bench took 6.4 and 8.0 of them. A third run, of commit bf428b3 (documents and a comment after 1b27d98), was green with the same figures in 165.2 core-minutes, 7.8 of them the flow bench's, and a fourth, of commit 43a73d0 (the figure files' line reader and number formatting shared), in 160.8. Both runs used less CPU than the runs of 519435b and 07d0485, although no deck changed. The unchanged pfd_cp decks took 24.4 and 24.5 core-minutes, 10 to 20% less than in those runs, and the loop bench took 36.3 and 46.3 in two runs of one commit.

## What was done

- One oscillator test circuit, and one run definition for it, in every bench that measures the oscillator (note on the one oscillator test circuit). The loop bench's band search and the behavioural oscillator share the model's own block runs, and the chain and fit decks are gone (note on the loop bench within the CI budget).
- The loop bench's settling run is one run, not one to the step and another through it. The dividers are released at 6 ns and the slice is 12.5 ns. The behavioural runs step at most 20 ps.
- The phase_noise bench and the model bench's oscillator noise take a lighter kick run and both .noise frequencies in one call (note on the phase_noise bench's cost).
- The vco bench's currents are averaged over whole cycles (note on the vco bench on the test circuit).
- Oscillator runs take their frequency from 2.5 ns on, once the amplitude has settled, which cut an eighth off every oscillator deck. They now end at 3.0 ns instead of 3.5 ns, which takes a seventh more off. On the model bench's tables of ce7817f read over the shorter window, the model's rows moved by 0.4% at most (note on the one oscillator test circuit).
- Every oscillator, divider, ISF and vco deck saves only the vectors that its measurements read. ngspice otherwise keeps every node voltage and device current of every step, internal nodes of the OSDI devices included. One oscillator point ran 10% faster in four runs of each in turn on an idle machine (4.7 to 5.1 s of CPU against 5.1 to 5.8 s), and the vco and phase_noise benches at ss_hot printed the same figures to the last digit.
- `netreduce` merges the bank's parallel rppd and cap_cmim into lines with m, as it merged the switches: 36 device lines of 91, the same frequency to nine digits and about 4% faster (note on the drawn bank's wiring).
- The detector runs start the divider clock at time zero and save six vectors: the same figures and 6% less CPU (note on the cost of the detector runs).

## Levers measured and not taken

- The behavioural runs at 25 and 40 ps steps, and 40 ps with trtol 1: settled_ps moved by 0.26 to 2.7 ps (note on the loop bench within the CI budget).
- The pfd_cp staircase at larger steps, one settling cycle instead of two, a two-point fit and a calibration at 50 ps steps: each moved the static error by more than 0.1 ps or the spur by more than 0.2 dB (note on the pfd_cp bench's cost).
- The phase_noise bench with 8 bias points, later kicks, one tank run for both targets, and shorter sweeps: each moved pn_1mhz_dbc by more than 0.2 dB, or would by its sum (note on the phase_noise bench's cost).
- One detector run in the model's block measurements in place of two: with the pump current for the slope the zero-charge offset moved by 0.46 ps at ss_hot and 0.75 ps at ff_cold, and with the second point in a later cycle of the same run by up to 0.38 ps, because the pump's charge in a cycle depends on the offsets of the cycles before it. A largest step of 10 ps moved it by up to 1.01 ps (note on the cost of the detector runs).
- The pfd_cp decks started 1 ns sooner: at ff_cold a staircase's zero moved by 0.18 ps and its pump current by 2.2%, because the decks run with trtol 1 and follow every change of their time points. A calibration that stops at its last measurement saves under 1% (same note).
- A step bound for the settling run: a Verilog-A model, compiled by openvaf and loaded with pre_osdi, whose $bound_step allowed 100 ps steps between windows around the reference and feedback edges and 20 ps inside them. The run's CPU fell by 34 to 39% (265 to 174 s at tt, the two decks side by side) and its time points by about half, and a check on the run's own samples showed every edge and pump pulse inside a window. But settled_ps moved by -0.08, +0.06 and +0.14 ps at tt, ss_hot and ff_cold, the mean error by -0.10, -0.16 and +0.21 ps, and ref_step_pct by 1.1% at ff_cold. The unchanged 20 ps deck moved settled_ps by 0.16 and 0.26 ps when only one breakpoint was added, which moves no node but shifts where the steps fall, so the settling run's phase figures spread by more than the 0.1 ps that a lever may move them. The model and its check are not kept.
- A narrower margin for the model's 0.1 V rows, 20 MHz around the lock window instead of 40: bw_max_mhz moved by 2.5% at tt, because the cubic's slopes at the window's edge come from the rows outside it.
- KLU in the transient decks: 3 to 4% faster on an oscillator deck and on the loop slice, with the same figures, which is within the spread of one deck's CPU from run to run here (below). A second check, on the detector deck, found no change at all.
- A current pulse in place of the 50 mV kick: the amplitude rose monotonically but settled no sooner.

## Rows that moved

Against the clean-clone run of commit c5b02b2 (the README's figures before this work), these rows moved by more than 1% (0.1 ps for phase error, 0.2 dB for noise and spur) in the run of a355c94. Every row that was met is still met.

| row | c5b02b2, tt / ss_hot / ff_cold | a355c94 | cause |
|---|---|---|---|
| lock_typical, lock_corners | 1.08 / 1.03 / 0.39 ps | 0.90 / 0.75 / 0.64 ps | the behavioural oscillator follows the model's curve of the one test circuit and the preset vctrl is where that curve crosses 6.4 GHz (0.563, 0.595 and 0.644 V against 0.581, 0.606 and 0.651 V), and the settling run steps 20 ps |
| model_phase_step | 9.2 / 14.2 / 9.9% | 11.6 / 14.7 / 11.0% | the model runs on its own parameter file, so the comparison now covers the oscillator's measured curve and the divider delay of the block runs |
| model_reference_step | 17.4 / 18.0 / 16.1% | 17.0 / 18.2 / 15.6% | as model_phase_step |
| cold_lock | 10.9 / 11.5 / 11.1 µs | 11.06 / 11.52 / 11.19 µs | the table of the test circuit moves the lock points, and the settling part at tt grows from 0.21 to 0.37 µs |

In the run of 519435b no row moved by more than that from a355c94. The largest moves were lock_corners at ff_cold (0.64 to 0.68 ps, within 0.1 ps), model_reference_step at ff_cold (+0.6%), bandwidth_high (+0.3 to +0.4%) and bandwidth_low (-0.2 to +0.3%). The static errors were the same to the last digit and the spurs within 0.02 dB.

In the run of b921cf7, whose table took the frequency over 3 to 4 ns, cold_lock at ff_cold was 13.5 µs: at 200 MHz the search counted one band further (12.0 µs of search against 9.6), because its last two bands fell on the same side of the target. With the window of 2.5 to 3.5 ns it is 11.19 µs again.

## CPU on this machine

This machine's CPU counters follow its load as much as the design. One oscillator point took 4.2 to 6.6 s of CPU in six runs in turn on an otherwise idle machine. The ten transistor cycles of the loop bench at tt took 258 s with four other benches beside them, 458 s beside about seventeen other ngspice processes, and 396 s in the CI run of 519435b. The pfd_cp bench, unchanged, took 26.8, 34.4 and 29.9 core-minutes in the three runs of the table. A single run therefore resolves a change of 10% in a bench only against a bench that did not change in the same run.

## The model bench's oscillator table

In the clean-clone run of commit 587760b (203.5 core-minutes on 8 cores) the model bench took 34.9 core-minutes at its three corners, 26.8 of them in its oscillator table, and the fault filter_r1_half took 31.7 more, because it reruns the whole bench at every corner for the row bandwidth_low. We measured the bench with `signoff sim signoff/gamlock.toml model --corner C` on this machine (blocks from the schematic, the bank extracted), reading each deck's CPU from the .cpu file beside its log. Every figure below is the model's, fed by those block runs.

### Where the CPU goes

At tt on commit 587760b:

| decks | CPU |
|---|---|
| oscillator table, 87 rows in six ngspice processes | 214.1 s |
| detector, two runs | 25.8 s |
| oscillator noise (kick, sweep, .noise and tank decks) | 18.4 s |
| divider | 12.1 s |
| block noise | 8.2 s |
| pump, filter and bias | 4.0 s |
| all decks | 282.5 s (cpu_minutes 4.76) |

At ss_hot and ff_cold the table had 86 and 112 rows and took 74 and 77% of the decks' CPU. A row is one run of the test circuit, 3.0 ns at 3.1 ps steps: 987 time points and about 3,110 Newton iterations, and about 226 more for its operating point, where plain Newton iteration fails and dynamic gmin stepping finds it. Device evaluation takes 83% of the analysis time, and loading the deck about 0.5 s a process. A row took 1.5 to 2.5 s of CPU in the runs here, with the load of the machine.

Every band gets a row at 0.3 V, at vmid and at the top of the range (48 rows), and a row at every 0.1 V grid point from 0.4 V whose frequency, interpolated between those three, lies within 40 MHz of 6.24 to 6.56 GHz (39, 38 and 64 rows at tt, ss_hot and ff_cold). At ff_cold every band reaches that margin, so every band runs every grid point. At ss_hot and ff_cold vmid is 0.57 and 0.63 V, and the 0.6 V grid point lies exactly 30 mV from it. The rule that leaves out a grid point closer than 30 mV to a run keeps it by a rounding margin, so 8 and 11 bands run a 0.6 V row beside vmid.

The linear analysis and the jitter estimate read a band only where its curve lies in 6.24 to 6.56 GHz. The curve between two rows follows those rows and the slopes at them, and a slope comes from the rows on either side, so a row two rows away from the window still counts. The cold lock reads the vmid rows of the bands that the search visits and the curve of the band that it ends in.

### End rows beyond the window (commit 7813c9c)

The bench now runs the vmid row of every band first. A band whose vmid row lies more than 40 MHz below the window leaves out its 0.3 V row as long as its next row above vmid lies below 6.24 GHz as well, because the curve between those two rows then stays below the window, and the 0.3 V row shapes only that stretch. The top row of a band above the window goes the same way. The next row may be a grid row, so the ends are decided again after the grid rows, and that second call ran nothing at any corner. The loop bench's band, which is given, still runs all three coarse rows. The model reads the parameter file with bands that stop short, and `pllmodel linear`, `plljitter` and `pllmodel coldlock` refuse one whose missing side could reach the output range or the cold lock's target.

This relies on a band's frequency rising with vctrl, as the model's monotone curve does already. The rows left out were the top rows of bands 0 and 1 and the 0.3 V rows of bands 12 to 15 at tt, the 0.3 V rows of bands 8 to 15 at ss_hot, and the top rows of bands 0 to 4 at ff_cold. Runs of 587760b and 7813c9c, one after the other at each corner:

| corner | rows | table CPU | other decks | cpu_minutes |
|---|---|---|---|---|
| tt | 87 to 81 | 146.1 to 142.8 s | 37.8 to 39.0 s | 3.37 to 3.37 |
| ss_hot | 86 to 78 | 144.8 to 122.8 s | 38.9 to 36.2 s | 3.34 to 2.94 |
| ff_cold | 112 to 107 | 185.2 to 168.0 s | 36.6 to 35.2 s | 4.01 to 3.70 |

Every row that both runs made was the same to the last digit, and so were all 40 figures that the bench prints at each corner (bw_min_mhz 3.23775, 3.03094 and 3.02373, bw_max_mhz 5.22626, 5.04473 and 5.26691, pm_min_deg 61.840, 63.515 and 58.349, jitter_ps 0.534086, 0.723936 and 0.417356, cold_lock_us 11.0569, 11.5236 and 11.1903), and the parameter file apart from its osc rows (pfd_offset_s -2.18965, 0.568118 and -2.79555 ps, pfd_reset_s 371.638, 525.227 and 266.983 ps). The table runs 19 rows fewer over the three corners (6.7%). The decks that did not change moved by up to 7% between the paired runs, so the CPU columns resolve the saving only in sum. In a CI run it is worth about 1.8 core-minutes of the model bench and as much again in the fault's rerun.

### Operating point by gmin stepping (commit bc71353)

The table's decks set `option noopiter`, so each row's operating point goes to gmin stepping at once instead of after a failed Newton iteration. Run side by side, a deck of 5 rows at ff_cold took 17,624 iterations instead of 18,124 (9.04 s against 9.29 s of CPU), and a deck of 13 rows at tt 43,158 instead of 44,510 (23.78 s against 23.37 s). The transient took the same number of iterations in both. The saving is about 3% of the table, less than the spread of one deck's CPU from run to run. Runs of 7813c9c and bc71353, one after the other:

| corner | largest frequency change of a row | table CPU | other decks | cpu_minutes |
|---|---|---|---|---|
| tt | 280 Hz | 150.1 to 137.0 s | 39.6 to 37.0 s | 3.51 to 3.20 |
| ss_hot | none | 117.8 to 123.1 s | 35.3 to 37.3 s | 2.84 to 2.98 |
| ff_cold | 22 kHz (band 11 at 0.96 V) | 195.4 to 202.5 s | 40.0 to 42.7 s | 4.27 to 4.45 |

All 40 figures and the whole parameter file apart from its osc rows were the same at every corner. The loop bench's oscillator rows come from the same decks and move by as little, but it was not rerun.

### Levers measured and not taken

- The 0.6 V row beside vmid left out, by counting a grid point exactly 30 mV from a run as too close. We ran bc71353 with and without it at ss_hot and ff_cold (tt runs no such row), which took the table from 78 to 70 and from 107 to 96 rows. bw_max_mhz moved from 5.0447 to 5.0077 (-0.73%) at ss_hot and from 5.2669 to 5.3153 (+0.92%) at ff_cold, jitter_ps from 0.72394 to 0.71970 (-0.59%) at ss_hot, while bw_min_mhz, pm_min_deg, cold_lock_us and jitter_ps at ff_cold stayed the same. At ss_hot the largest bandwidth lies at 0.586 V, between vmid and that row. The loop bench's lock band would lose the same row, and its lock vctrl at ss_hot (0.595 V) lies between the two, so the change would reach the loop bench too.
- Every grid point within 50 mV of a coarse row left out, read from the tables of 587760b. This also drops the 0.8 V row beside the 0.84 V top at ss_hot, and bw_min_mhz rose from 3.0309 to 3.3411 (+10.2%) there, because the smallest bandwidth lies at the top of band 8, where that row sets the curve's end slope.
- Shorter oscillator runs for the table, read from the first 2.5 or 2.0 ns of each 3.0 ns run of 587760b with the frequency over the last 0.5 ns (the first part of a run is the same run). At 2.5 ns, bands 14 and 15 at 0.3 V and ss_hot fail the 1% amplitude check (1.03 and 1.04%), so the bench would stop, and at 2.0 ns 77 of the 86 runs at ss_hot fail it. At 2.5 ns, bw_min_mhz moved by -0.15% at tt and +0.13% at ff_cold, bw_max_mhz by +0.25% and -0.52%, and at ff_cold the cold lock at 195 MHz ended its search in band 15 instead of 14 and fell from 11.19 to 8.43 µs, so cold_lock_us became 10.885 µs. Every bench that measures the oscillator takes the same run, so the table alone would also describe a different oscillator from theirs.

### The filter fault

A fault reruns its row at every corner of that row, and every row of the model is printed by the model bench, so no change of the fault's own entry shortens its rerun. A project row on model.bw_min_mhz at tt alone (min 3 MHz), as the locked row lock_typical holds loop.settled_ps at tt, would let the fault name that row. We tried this in a copy of the project with the configuration changed there. The fault's copy ran the model bench at tt alone (`--items=bandwidth_low_typical`) and failed the row with bw_min_mhz 2.268 MHz. That would cut the fault's rerun to about a third (about 21 of its 31.7 core-minutes in the run of 587760b). The project's configuration does not carry such a row. Note that `signoff run --only faults` also runs the whole specification group on a clean copy, beside the faults, so it is no cheap way to try one. That clean run was stopped here once the fault's run had ended.

## The detector of own latches (8efecc6)

Two clean-clone runs of the design with the detector of own latches and drivers, the centred loop gain, the model's pump switches and the settling run stepped at 1.2 µs, each from a fresh clone with an empty HOME:

    git clone -q main ci && cd ci && HOME=$(mktemp -d) /usr/bin/time -v .ci/run
    git clone -q main ci && cd ci && HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 .ci/run

| run | commit | cores | wall | core-minutes (.ci/run's line; /usr/bin/time user + system) | exit |
|---|---|---|---|---|---|
| 8 cores | 8efecc6 | 8 | 10.8 minutes | 60.6; 60.6 | 0 |
| 2 cores | 3c7e384, the same design with documents changed | 0 and 1 (taskset) | 31.5 minutes | 62.4; 62.4 | 0 |
| 8 cores | a1bd239, the same design with documents and make help changed | 8 | 12.9 minutes | 71.5; 71.5 | 0 |
| 8 cores | 405fb02, the standby and relock design | 8 | 17.7 minutes | 107.2 | 2 (only the stale pending row of relock, which was met) |
| 8 cores | 0813027, the same with the curve fix and the pending list | 8 | 17.6 minutes | 107.6 | 0, SIGNOFF PASS |
| 2 cores | d5889b1, the same design with the standby exit bench and its measurements added outside CI | 0 and 1 (taskset; two whole-loop exit runs held to cores 2 to 7 beside it) | 54.3 minutes | 107.6; 107.6 | 0, SIGNOFF PASS |
| 8 cores | 76a2841, the same design with the exit runs recorded and documents changed | 8 | 16.2 minutes | 99.4; 99.4 | 0, SIGNOFF PASS |
| 8 cores | ecf0cfb, the same design with the loop decks' instances written by one function (the loop deck byte for byte as before) | 8 | 15.5 minutes | 94.5; 94.5 | 0, SIGNOFF PASS |

All three printed the same values.csv, and all ended SIGNOFF PASS for the bank and SIGNOFF OPEN for gamlock, with relock the one open row. The HOME of the first two was one folder that an earlier clean-clone run of the day had started empty, and it held only KLayout's settings and Yosys's command history from that run; the third had a new empty folder. The third run's 18% more CPU than the first, on the same design, is the spread of this machine's counters with its load (section CPU on this machine).

| bench | runs | 8 cores | 2 cores |
|---|---|---|---|
| loop | 3 corners | 6.49, 6.34, 6.55 (19.4) | 20.6 |
| model | 3 corners | 3.04, 2.87, 3.91 (9.8) | 10.0 |
| pfd_cp | 3 corners and 10 samples at tt | 0.65 to 0.95 a run (10.0) | 9.4 |
| phase_noise | 3 corners | 2.13, 1.62, 2.32 (6.1) | 6.0 |
| vco | 3 corners | 1.22, 1.18, 1.25 (3.7) | 3.8 |
| flow | no corners | 3.1 | 3.2 |
| the rest: build, unit tests, bank configuration, lpf, logic, and both faults (the filter fault reruns the model bench at tt) | | about 8.5 | about 9.4 |

The standby and relock design added the release deck, the restart decks, the leakage deck and the relock runs to the model bench, and the loop bench's decks run longer behind the retimed release. On 2 cores (d5889b1) the benches took, in CPU minutes a corner:

| bench | runs | 2 cores (d5889b1) |
|---|---|---|
| model | 3 corners | 13.26, 12.35, 13.97 (39.6) |
| loop | 3 corners | 8.95, 9.21, 9.14 (27.3) |
| pfd_cp | 3 corners and 10 samples at tt | 0.66 to 1.01 a run (9.9) |
| phase_noise | 3 corners | 2.23, 1.66, 2.27 (6.2) |
| vco | 3 corners | 1.36, 1.31, 1.40 (4.1) |
| flow | no corners | 3.4 |
| the rest: build, unit tests, bank configuration, lpf, logic, and both faults (the filter fault reruns the model bench at tt) | | about 17.2 |

The machine of these runs ran the same kind of bench about 2.4 times faster than the one of the runs above: the loop bench took 19.4 core-minutes with a settling run of 1.68 µs, where the runs of 1b27d98 took 36.3 and 46.3 with one of 1.08 µs. The settling run's 600 ns more cost about 1.3 CPU minutes a corner here (note on the detector bench against the loop's mean phase error). Neither design has been run on the slower machine. At the same ratio the design of 8efecc6 would take about 145 to 150 core-minutes there, and the standby and relock design, at 107.6 here, about 260, over the 200 that no run may exceed.

## Still open

The budget is not held. The design of commit 519435b used 174.8 and 188.0 core-minutes in two runs (the second of 07d0485), over the 150 of the budget and under the 200 that no run may exceed. The same analog benches with the flow bench beside them (1b27d98) used 146.1, 162.5, 165.2 and 160.8 in four runs, so one run of four stayed within the budget. The design of a355c94 used 167 and 229 in two runs, and on a host as loaded as the second the design of 519435b would stand near 215 by the scaling above, over that bound. On 2 cores its runs would take about 90 to 95 minutes. The shares above show where the CPU is bound:

- The model bench runs six times, at three corners and again for the fault filter_r1_half, which must move a row of the model and so reruns bandwidth_low's bench at every corner. Most of each run is the oscillator table, 87 points at tt of 3.0 ns each, one per 0.1 V step of every band near the lock window, which the bandwidth and margin rows need at every lock point. A narrower margin around the window moved bw_max_mhz by 2.5%.
- The loop bench's settling run (6.7 to 6.9 CPU minutes in the last run) and its ten transistor cycles (6.0 to 6.6) are the specification's two-run substitute at every corner. The settling run's phase figures spread by 0.16 to 0.26 ps with the placement of its steps alone, so no change to that run can be shown to hold them within 0.1 ps.
- The detector and pump bench runs thirteen times, ten of them the mismatch samples of the static error and spur rows. Its staircases run with trtol 1 and move by 0.18 ps with a shift of their start.

Three attempts are recorded: the benches rebuilt around one oscillator test circuit and one settling run (b921cf7, 198.3), oscillator runs of 3.5 ns (a355c94, 167.1), and oscillator runs of 3.0 ns with decks that save only what they read (519435b and 07d0485, 174.8 and 188.0). The flow bench adds 6 to 8 core-minutes, with one thread and a sparse core that cut its routing CPU by a quarter (note on the logic flow). What is left to weigh is the ten transistor cycles started sooner after release, and with the slice in the same run (a pause, a change of the reference's phase and a resume, which the detector deck showed to leave figures unchanged), worth about a seventh of the transistor time. The item stays in the pending list as ci_time. The runs of 8efecc6, 3c7e384 and a1bd239 above hold the budget (60.6, 62.4 and 71.5 core-minutes, 31.5 minutes wall on 2 cores), but on a faster machine than the earlier runs. The standby and relock design holds it on this machine too (107.6 and 99.4 core-minutes on 8 cores, 107.6 on 2 cores with 54.3 minutes wall, the same figures in each), but most of the budget's margin is gone: the model bench alone takes 39.6 core-minutes, and the slower machine would put the whole run near 260.
