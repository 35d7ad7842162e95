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

## Path delays over seeds

The static error follows the timing of the two output switches, so we time every stage of the up and down paths over mismatch seeds. benches/pfd_paths.sp drives ref and fb through their own refbufs from equal sources, so the offset is zero, and holds vctrl at vdd/2 (vmid) with a source. It times the second reference cycle, whose edges reach the detector near 6.2 ns, at the 50% crossings of vdd. Every figure is in ps except charge_fc (net charge into vctrl from 5.5 to 10.5 ns, in fC) and dump_offset_mv (dump node less vctrl, averaged from 5.6 to 6.1 ns before the pulse, in mV).

`make pfd-paths CORNER=tt SEEDS=30` runs the deck once for each seed 1 to SEEDS through benches/run.sh with MISMATCH_SEED set, which loads the kit's mismatch sections with `.option seed=K`. It runs three at a time at nice 5, one folder a seed (build/run/pfd_paths_CORNER_seedK), and once more without mismatch. `pllmeasure figure-spread` reads the figures of every seed and writes the mean, σ (n - 1) and worst of each to build/pfd_paths_CORNER.txt. A seed that lacks a figure or holds a garbled one stops the summary. Each run took 3.6 to 4.0 CPU seconds, and the target about a minute.

The stages of the two detectors are not the same, so each figure spans the following nodes.

| figure | after (own latches and drivers) | before (kit flip-flops, kit gates) |
|---|---|---|
| up_latch_ps | ref rising to upb falling (up latch) | ref rising to the up flip-flop's Q_N falling |
| dn_latch_ps | fb rising to dnb falling (down latch) | fb rising to dnb (Q_N) falling |
| up_driver_ps | upb falling to upgate falling (NOR2 and inverter) | Q_N falling to upgate falling (inverter and NAND2) |
| dn_driver_ps | dnb falling to dngate rising (NOR2) | dnb falling to dngate rising (NOR2) |
| reset_ps | later of upb and dnb falling to turnoff rising (set-both gate, inverter and NAND2) | later Q_N falling to resetb falling (flip-flop and a21oi) |
| up_off_ps | turnoff rising to upgate rising (NOR2 and inverter) | resetb falling to upgate rising (flip-flop reset, inverter and NAND2) |
| dn_off_ps | turnoff rising to dngate falling (NOR2) | resetb falling to dngate falling (flip-flop reset and NOR2) |
| on_skew_ps | ref to upgate falling less fb to dngate rising | the same |
| off_skew_ps | upgate rising less dngate falling | the same |
| both_on_ps | time both output switches are on | the same |

After is `make pfd-paths` with SEEDS=30 at tt and ss_hot on commit 7a64581. Before is the same deck with its two instance lines and two probes changed for the detector and pump of commit ec5a5a2 (the up flip-flop's internal Q_N in place of upb, resetb falling in place of turnoff rising), run through benches/run.sh with MISMATCH_SEED 1 to 30 and summarised by the same `pllmeasure figure-spread`. That adapted deck is not kept in the repository. Both come from the schematic.

| figure | tt before mean | tt before σ | tt after mean | tt after σ | ss_hot before mean | ss_hot before σ | ss_hot after mean | ss_hot after σ |
|---|---|---|---|---|---|---|---|---|
| up_latch_ps | 154.55 | 3.61 | 40.93 | 0.28 | 215.43 | 5.14 | 58.76 | 0.38 |
| dn_latch_ps | 174.26 | 3.18 | 37.15 | 0.37 | 243.40 | 4.60 | 53.50 | 0.52 |
| up_driver_ps | 99.50 | 2.39 | 143.91 | 0.80 | 140.17 | 3.32 | 197.57 | 1.12 |
| dn_driver_ps | 74.70 | 1.09 | 84.30 | 0.60 | 105.44 | 1.44 | 113.63 | 0.80 |
| reset_ps | 125.44 | 5.36 | 337.66 | 3.51 | 175.33 | 7.65 | 458.75 | 4.50 |
| up_off_ps | 318.88 | 5.03 | 108.10 | 1.00 | 451.04 | 7.18 | 151.02 | 1.32 |
| dn_off_ps | 303.42 | 5.12 | 81.22 | 1.15 | 429.30 | 7.31 | 114.87 | 1.46 |
| on_skew_ps | 5.09 | 5.56 | 63.38 | 1.16 | 6.76 | 7.86 | 89.20 | 1.60 |
| off_skew_ps | 15.46 | 6.93 | 26.88 | 1.21 | 21.74 | 9.95 | 36.15 | 1.72 |
| both_on_ps | 347.91 | 7.95 | 274.97 | 4.49 | 490.81 | 11.16 | 376.05 | 5.65 |
| charge_fc | -0.79 | 1.94 | -1.15 | 1.64 | -1.55 | 2.10 | -1.80 | 1.68 |
| dump_offset_mv | 1.60 | 8.08 | -0.93 | 3.24 | 0.93 | 8.16 | -1.40 | 3.28 |

The worst of each figure is in the summary files. Without mismatch the new detector gives an on skew of 63.40 ps and an off skew of 26.78 ps at tt (89.27 and 35.93 ps at ss_hot), close to the means.

We note the following:

- Every stage of the new paths spreads by at most 1.5 ps σ, except the reset path. The latches spread about ten times less than the kit flip-flops (0.28 and 0.37 ps against 3.61 and 3.18 ps at tt).
- The reset path is now the longest stage (338 ps at tt) and spreads by 3.5 ps σ. turnoff is common to both switches, so its spread moves both pulse ends together and stays out of the skews.
- The σ of the on skew fell from 5.56 to 1.16 ps at tt and from 7.86 to 1.60 ps at ss_hot, and that of the off skew from 6.93 to 1.21 ps and from 9.95 to 1.72 ps.
- The skews' means grew (63 and 27 ps at tt), because the up side has an inverter more than the down side at both pulse ends. They are the same in every seed to within the σ above, so they set an offset, not a spread.
- The charge at zero offset spreads by 1.64 fC σ at tt, against 1.94 fC before, although the skews spread about five times less. At the pump's 202 µA at vmid (the README's block table, before the detector change) 1.64 fC is about 8 ps of static error, of which the skews' 1.2 ps σ is a small part. The rest must come from the pump side, such as the dump offset (3.2 mV σ, down from 8.1 mV) or the current mismatch over the both-on time. These runs do not separate the two.

The deck holds rst high at the operating point and for the first 0.5 ns. With rst held low throughout and the operating point found by source stepping alone (gminsteps=0), the kit flip-flop detector at seed 3 (tt) started with its up flip-flop set, so the down source alone sat on the dump node. The node began at 26 mV and was still at 0.37 V before the second pulse, and the second cycle's charge came out at -4.79 fC against -1.59 fC from the cleared start. From the cleared start the second cycle's charge agrees with the fourth's to within 0.02 fC (seeds 3, 6, 7 and 12 at tt, both detectors).
