# Static phase error over many mismatch seeds

The static_phase_error row (at most 30 ps) is judged in CI on the pfd_cp bench with ten fixed mismatch samples at tt. Ten samples say little about the tail, so the design target is mean + 3σ of at most 20 ps over many seeds at tt and at ss_hot (gamlock architecture, section Budgets), while the row stays at 30 ps.

## The seed run

`make pfd-seeds CORNER=tt SEEDS=30` runs `signoff sim signoff/gamlock.toml pfd_cp --corner CORNER --samples SEEDS` and summarises the samples. SEEDS defaults to 30 and CORNER to tt. signoff starts as many runs as its CPU affinity allows, so the target runs it under `taskset -c` on three cores (SEED_CPUS, default 0-2) at nice 5, which leaves the other cores free. The seeds are signoff's fixed seeds 1 to SEEDS, so the first ten are the ones CI signs off. At ss_hot the header loads the kit's slow mismatch libraries and `.option seed=K` exactly as at tt.

The run folder is build/pfd_seeds_CORNER, and signoff's own output goes to build/pfd_seeds_CORNER.log. Every sample leaves its bench output in spec/pfd_cp/CORNER_sample_K/command.log, which holds all of the bench's figures. The spec/values.csv table holds only the row figures, so we read the logs. `pllmeasure seed-spread` reads one log for each sample and writes the summary to build/pfd_seeds_CORNER.txt:

- one line a sample with static_error_ps, the control voltage that gave it (0p3, mid or high), the three signed errors, pump_mismatch_pct_mid and both_on_ps_mid, as the bench printed them
- the mean, σ, worst and mean + 3σ of static_error_ps and of static_error_ps_0p3, _mid and _high
- the correlation of static_error_ps_mid with pump_mismatch_pct_mid
- the figures of the run without mismatch that signoff makes beside the samples

σ is the sample standard deviation (n - 1). The worst is the value of largest magnitude, with its sign. For the signed errors the printed mean + 3σ is |mean| + 3σ, the tail farther from zero. A log that is missing, holds a line other than `name = number`, lacks a figure or repeats one, or whose static_error_ps is not the largest magnitude of the three signed errors stops the summary with a non-zero exit. signoff exits 1 whenever a sample misses the row, so the target goes on after that and lets the logs decide.

Each sample took 0.8 to 1.2 CPU minutes at tt and 0.8 to 1.6 at ss_hot, as the bench prints them. With the machine's other cores busy (a load of about 14 on 8 cores), the 30 samples and the run without mismatch took 13.0 minutes at tt and 15.1 minutes at ss_hot.

## Before

Run of `make pfd-seeds` with SEEDS=30 on commit 3cc2083, which carries the design of 587760b unchanged. Every block is simulated from its schematic except the bank, which is extracted. All figures are in ps.

| figure | tt mean | tt σ | tt worst | tt mean + 3σ | ss_hot mean | ss_hot σ | ss_hot worst | ss_hot mean + 3σ |
|---|---|---|---|---|---|---|---|---|
| static_error_ps | 13.98 | 8.71 | 35.16 | 40.11 | 19.18 | 10.77 | 43.55 | 51.50 |
| static_error_ps_0p3 | -3.20 | 14.87 | -35.16 | 47.79 | -3.50 | 18.26 | -43.55 | 58.27 |
| static_error_ps_mid | -0.07 | 11.99 | 23.35 | 36.05 | 3.05 | 16.55 | 37.91 | 52.69 |
| static_error_ps_high | 1.28 | 13.22 | 24.78 | 40.95 | 4.09 | 17.98 | -39.83 | 58.03 |

Without mismatch the same runs give 3.73 ps at tt (-3.73, -1.53 and -0.40 ps at 0.3 V, vmid and 0.9 V) and 4.46 ps at ss_hot (-4.46, +0.92 and +1.19 ps).

We note the following:

- mean + 3σ of static_error_ps is twice the 20 ps target at tt and 2.6 times it at ss_hot, and both exceed the 30 ps row.
- One sample in 30 misses the row at tt (sample 26, 35.16 ps) and six at ss_hot (samples 1, 5, 6, 19, 26 and 27, up to 43.55 ps). The ten CI samples at tt reach 28.90 ps (sample 1).
- The signed errors have means within 4.1 ps of zero, so the spread, not an offset, sets the tail. In every sample above 25 ps the three control voltages err the same way. 0.3 V gives the worst in 15 samples at tt and 13 at ss_hot.
- static_error_ps_mid correlates with pump_mismatch_pct_mid at -0.49 (tt) and -0.42 (ss_hot), so the pump current mismatch explains less than a quarter of the variance at vmid. The rest fits the switch timing spread found before (note on the static phase error under mismatch at tt).

## After

The after figures follow the detector change, from the same target at tt and ss_hot with 30 seeds.
