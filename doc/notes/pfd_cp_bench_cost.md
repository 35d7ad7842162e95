# Cost and figures of the pfd_cp bench

## What changed

- The bench measures the oscillator amplitude that drives its gain deck. One run of the oscillator test circuit (`oscillator_lines`, `oscillator_measure`) at band 15 and vctrl 0.3 V gives it. That point has the lowest frequency and the smallest swing, so the spur errs high. The bench prints it as osc_amp_v. The pfd_cp bench now holds the bank, cmldiv_a and outbuf for this run.
- The loop's mean error and lock vctrl, typed in from a transistor run that no longer exists, are gone. So are the two figures built on them (see the last section).
- Every deck saves only the vectors that its measurements read.
- The bench ends with `bench_minutes` (wall_minutes, cpu_minutes).

## How it was measured

We ran `signoff sim signoff/gamlock.toml pfd_cp --corner C --samples 0` at tt, ss_hot and ff_cold, and `--corner tt --samples 2` for the mismatch samples (signoff takes no `--samples 1`). Each run used a copy of the tree, before and after. ngspice was wrapped in `/usr/bin/time` to get each deck's CPU. The machine was shared, with 8 cores and a load of 10 to 20. Under that load each deck took about 15% more CPU than in a quiet run (the 124 s of the task's tt run), and the figures varied by a few percent from one batch to the next. So we compare CPU only between runs started together. We tried single levers by hand on the decks of the tt run and then ran the whole bench at every corner.

## Result

Figures before (commit 020e09f) and after, without mismatch, and CPU per run of the two sets started together:

| corner | static_error_ps | spur_dbc | osc_amp_v (typed in before) | kvco_max_mhz_v | CPU per run |
|---|---|---|---|---|---|
| tt | 3.73 / 3.73 | -71.64 / -71.61 | 0.660 / 0.650 | 450.3 / 451.9 | 144 / 149 s |
| ss_hot | 4.46 / 4.46 | -66.73 / -66.74 | 0.460 / 0.459 | 464.2 / 463.8 | 142 / 146 s |
| ff_cold | 4.55 / 4.55 | -73.95 / -73.86 | 0.850 / 0.836 | 425.5 / 430.2 | 148 / 151 s |
| tt, sample 1 | 28.90 / 28.90 | -66.81 / -66.80 | 0.660 / 0.655 | 453.5 / 453.9 | 140 / 152 s, not started together |
| tt, sample 2 | 17.14 / 17.14 | -76.32 / -76.30 | 0.660 / 0.661 | 446.2 / 446.8 | 137 / 149 s, not started together |

Every staircase figure (zero, pump current, ripple, both-on time, calibration currents) is the same to the last printed digit. The spur moves only with the measured amplitude, by at most 0.09 dB (ff_cold). A run costs about 3% more CPU than before. The new oscillator run adds 8.5 s, and the saved vectors take back 3 to 4 s.

CPU of each deck at tt, before and after, started together: calibration 21.9 / 21.8 s, staircases 36.4, 36.7, 36.8 / 35.6, 36.2, 35.0 s, gain 11.2 / 10.1 s, oscillator amplitude none / 8.5 s.

## Levers

The tolerance was 0.1 ps on static_error_ps and 0.2 dB on spur_dbc. It is tighter than the bench's own numerical noise. At tt and vmid, halving the largest step from 10 to 5 ps moves the zero by 0.19 ps. Any change to a staircase's time points moves the zeros by about that much, and more where a zero lies outside the staircase and is extrapolated. Only the saved-vector lever keeps every figure.

| lever | CPU before / after | figures before / after | kept |
|---|---|---|---|
| staircase largest step 10 ps to 20, 50, 100, 200 ps (vmid deck, tt) | 29.5 s / 22.8, 19.1, 19.4, 20.2 s | zero -1.53 / -3.17, -2.51, -2.59, -0.94 ps; ripple 0.130 / 0.161, 0.155, 0.152, 0.128 mV (up to +1.8 dB of spur); at 50 ps the feedback edge moves 1 ps earlier | no |
| staircase largest step 5 ps (for scale) | 31.6 s / 54.2 s | zero -1.53 / -1.71 ps | no |
| one settling cycle instead of two (stop 19.7 ns) | 36.6 / 30.5 s per staircase | vmid deck at tt: zero -1.53 / -1.58 ps. Whole bench: sample 1 28.90 / 27.63 ps, ff_cold spur 0.18 dB up from this lever alone | no |
| calibration largest step 50 ps | 22.5 / 15.5 s | currents within 0.02%, but the first offset moves 0.05 to 0.63 ps and re-centres the staircases: static_error_ps within 0.05 ps, single levels up to 0.17 ps (ff_cold, vdd - 0.3 V), ff_cold spur 0.10 dB up from this lever alone (0.20 dB with the amplitude) | no |
| calibration with the down pulse first and the up pulse second (7.3 ns) | 22.8 / 13.2 s | first offset the same, up current 198.4 / 203.8 µA, mismatch -1.5 / +1.5%: the current depends on the pulse before it | no |
| two-point fit (drop the centre cycle) | 40% off a staircase | zero -1.53 / -1.69 ps from the same cycles | no |
| gain deck 1.1 ns instead of 1.57 ns | 11.1 / 7.8 s | Kvco 451.9 / 450.9 MHz/V, kvco_max_vctrl 0.675 / 0.625 (a near tie) | no |
| save only the vectors that are read | staircase 31.4 / 30.6 s, gain 10.4 / 9.5 s, oscillator 8.2 / 7.9 s | identical | yes |

The second staircase attempt never ran, at any corner or in either sample. It runs only when the zero lies more than 25 ps from the staircase's centre, so it costs nothing otherwise, and it stays. In sample 1 the zero at 0.3 V (-28.9 ps) lies 24 ps from the -5 ps centre, just inside that window. The fit extrapolates it 10 ps beyond the staircase's cycles (-18.6 to +1.3 ps). One settling cycle less moved it by 1.3 ps. So the worst signed-off sample, 1.1 ps under the 30 ps row, carries about a picosecond of the method's own uncertainty.

## Figures dropped

- loop_mean_error_ps (-10.7, -7.6, -4.7 ps at tt, ss_hot, ff_cold) was the loop bench's figure from a 400 ns transistor run that no longer exists, typed in and printed as this bench's own.
- static_error_nomismatch_ps (-1.61, +1.15, -1.81 ps) interpolated this bench's three zeros at the loop's lock vctrl (0.585, 0.594, 0.679 V), typed in from the same run. The error without mismatch is still printed at each control voltage (static_error_ps_0p3, _mid, _high).
