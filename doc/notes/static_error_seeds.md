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

The after figures follow the detector change, from the same target at tt and ss_hot with 30 seeds, schematic with the extracted bank. Each line is one design, in the order in which they were built.

| design | tt mean | tt σ | tt worst | tt mean + 3σ | ss_hot mean | ss_hot σ | ss_hot worst | ss_hot mean + 3σ |
|---|---|---|---|---|---|---|---|---|
| before: kit flip-flops and gates (3cc2083) | 13.98 | 8.71 | 35.16 | 40.11 | 19.18 | 10.77 | 43.55 | 51.50 |
| own latches and drivers, quarter-size replica | | | 18.5 | 22.5 | | | | not run |
| the same with a full-size replica | | | 17.9 | 21.4 | | | 23.9 | 27.7 |
| latch clock device halved, loop gain centred (aa66e0f) | 9.60 | 5.04 | 20.15 | 24.73 | 13.99 | 5.80 | 27.24 | 31.39 |
| down switch turn-off at 5.6 µm (8efecc6) | 7.73 | 4.08 | 15.53 | 19.97 | 11.69 | 5.25 | 22.41 | 27.44 |

The two middle lines are from runs of the previous working state whose summary files were not kept, so only the worst and mean + 3σ stand here. The last two lines are `make pfd-seeds CORNER=tt` and `CORNER=ss_hot` with SEEDS=30, the last on the working tree that became commit 8efecc6. Without mismatch the last design gives +1.37, +2.46 and -1.18 ps at 0.3 V, vmid and vdd - 0.3 V at tt, and +1.80, +6.39 and -5.44 ps at ss_hot.

| figure, 8efecc6 | tt mean | tt σ | tt worst | tt mean + 3σ | ss_hot mean | ss_hot σ | ss_hot worst | ss_hot mean + 3σ |
|---|---|---|---|---|---|---|---|---|
| static_error_ps_0p3 | 1.93 | 6.92 | 13.33 | 22.69 | 2.84 | 7.70 | 16.45 | 25.95 |
| static_error_ps_mid | 2.68 | 5.27 | 15.41 | 18.50 | 6.77 | 6.69 | 22.41 | 26.85 |
| static_error_ps_high | -0.94 | 6.69 | 15.53 | 21.02 | -4.61 | 8.85 | -20.44 | 31.16 |

We note the following:

- No sample of either corner misses the 30 ps row. mean + 3σ is 19.97 ps at tt, inside the design target of 20 ps, and 27.44 ps at ss_hot, which misses it.
- At ss_hot the three control voltages err apart by 11.8 ps without mismatch (+6.39 at vmid, -5.44 at vdd - 0.3 V). No timing change moves the three together, so this spread stays in the worst of the three in every sample. It follows the pump, whose output devices and switches leave their saturated range differently at the top and the bottom of the range at the slow corner; the runs here do not separate the causes.
- static_error_ps_mid still correlates with pump_mismatch_pct_mid (-0.58 at tt, -0.63 at ss_hot), so about a third of the variance at vmid follows the current mismatch over the both-on time.

## Centring the static error

With the latch clock device halved and the pump at 214 µA, the static error without mismatch was +6.08 ps at tt and +11.05 ps at ss_hot (vmid), and every corner erred late. The down switch opens through xdnn2 of the pump's NOR2 driver alone, so its width sets when the down pulse ends and moves the error at every corner together. `signoff sim signoff/gamlock.toml pfd_cp --corner C --samples 0` with the device at each width, schematic with the extracted bank:

| xdnn2 | tt 0.3 V, vmid, 0.9 V | ss_hot 0.3 V, vmid, 0.84 V | ff_cold 0.3 V, vmid, 0.96 V | both on, vmid, tt |
|---|---|---|---|---|
| 2.5 µm | +23.05, +33.82, +29.69 ps | +34.63, +49.75, +37.65 ps | +16.30, +23.88, +20.36 ps | 322.7 ps |
| 5 µm (aa66e0f) | +6.00, +6.08, +2.96 ps | +8.17, +11.05, +0.14 ps | +4.35, +3.36, +0.94 ps | 283.5 ps |
| 5.6 µm (taken) | +1.37, +2.46, -1.18 ps | +1.80, +6.39, -5.44 ps | +1.17, +0.77, -2.04 ps | 276.7 ps |
| 6 µm | -1.30, +0.54, -3.59 ps | -1.98, +3.49, -8.79 ps | -0.70, -0.74, -3.73 ps | 272.8 ps |
| 7 µm | -7.15, -4.55, -8.50 ps | -10.30, -2.99, -16.41 ps | -4.89, -4.15, -7.68 ps | 264.7 ps |

The error moves by about 0.6 to 0.7 ps for each ps that the down switch opens later, more than the pulse's end moves at the gate's half-supply crossing, because the switch conducts only near the top of its gate's swing. 5.6 µm puts the largest error without mismatch at 2.5, 6.4 and 2.0 ps at tt, ss_hot and ff_cold, where 6 µm would give 3.6, 8.8 and 3.7 ps.

Two other ways to match the up and down paths were tried on a probe of the switch currents (the pump with a 0 V source in series with each output switch, the detector driven through refbuf with equal edges, vctrl held at 0.6 V; a working deck not kept). The up switch's current reaches vctrl 41, 63 and 29 ps after the down switch's at tt, ss_hot and ff_cold (centroids of the two currents), because the up side has the inverter more.

- Slower down drivers (longer devices in the NOR2) move the down current later, but the switch, which conducts only near the top of its gate's swing, then carries 15 to 30% less charge. With the NOR2's pull-ups 0.3 µm long and xdnn2 0.45 µm long, the centroids came within 2 ps at tt and 9 ps at ss_hot, but the down charge fell from 50.8 to 37.1 fC at tt, 12.7 fC below the up charge at zero offset. A similar set (pull-ups 9 µm by 0.3 µm, xdnn2 5 µm by 0.45 µm) gave -80.5 ps at vmid in the pfd_cp bench at tt.
- An always-on transmission gate between the down NOR2 and the switch gate (6/12 µm and 16/32 µm) made the down current 19 and 37 ps late instead of early and halved its charge.
- Larger up drivers (NOR2 and inverter twice as wide) left the skew at 42 ps, since they load turnoff and upb as much as they speed the up side.

The skew therefore stays in the design. It moves no net charge, and the model places the two switches by the measured pump current (note on the model against the transistor loop).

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
