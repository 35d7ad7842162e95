# Phase-noise bench run time

The phase_noise bench predicts every band's range from three frequency runs, runs one frequency run in each band that may lock at 6.24 or 6.56 GHz, and then gives each band that locks a slow-port sweep, a slow-node .noise and a tank .ac. Each target also gets one kick run and one .noise at 16 frozen bias points in its middle band. Every deck instances the oscillator test circuit through oscillator_lines, and the frequency runs are the standard run (oscillator_measure, window from osc_from, amplitude settled).

We cut the bench's CPU by 19 to 27% with two changes to the kick run and one to the .noise decks, and we dropped a repeated frequency run. pn_1mhz_dbc moved by at most 0.08 dB at any corner. The slow-port sweeps, now the largest item, were left alone, because their pushing fit is not stable enough to judge a change against 0.2 dB (see Pushing).

## Cost of each run

One run of each kind at tt, timed one after another on the shared machine (user and system CPU of ngspice). The counts are those of a tt run with ten bands that lock.

| run | count at tt | before, s | after, s |
|---|---|---|---|
| frequency, standard run | 15 | 6.1 | 6.1 |
| slow-port sweep, 11 ns at 50 steps a cycle | 10 | 17.7 | 17.7 |
| kick run | 2 | 83.2 | 32.9 |
| .noise at 16 bias points | 2 | 33.2 | 17.0 |
| slow-node .noise | 8 | 3.6 | 2.5 |
| tank .ac | 10 | 1.3 | 1.3 |

The CPU of a run moves by up to a third with the load that other jobs put on the machine, and the whole-bench figures below carry the same spread.

## Changes

- Each .noise run now takes both of its frequencies (`lin 2`). Every .noise analysis solves its own operating point, and that costs about 0.3 s against almost nothing for a frequency, so the 106 runs of a tank deck became 53. The densities are the same: all 1258 rows of one bias point agree with the single-frequency runs within 1e-5, and at tt every band's estimate is unchanged to the last printed digit. A run of two frequencies ends in its integrated plot, so the deck prints the plot before it (`setplot previous`, `print line all`) with 10 digits.
- The kick run takes 3 cycles between kicks instead of 4, and 100 steps a cycle instead of 200. The 20 kicks and their phases are unchanged.
- The band model's runs at the ends of the control range are written with four decimals, as the lock search writes its vctrl. A band that locks at an end then reuses the model's run (one run fewer at ss_hot).
- The bench prints bench_minutes.

Each kick-run change was measured on its own with the sweeps and .noise tables of the same run held fixed, at all three corners. The largest move over all bands that lock is given, and the worst case's in brackets.

| kick run | CPU, s | tt, dB | ss_hot, dB | ff_cold, dB |
|---|---|---|---|---|
| 4 cycles, 200 steps (before) | 83 to 92 | | | |
| 3 cycles, 200 steps | 73 to 77 | -0.05 (-0.03) | -0.13 (-0.12) | +0.05 (-0.02) |
| 4 cycles, 100 steps | 44 to 47 | +0.08 (+0.05) | -0.12 (-0.09) | +0.06 (-0.01) |
| 3 cycles, 100 steps (taken) | 33 to 39 | +0.11 (+0.07) | -0.15 (+0.02) | -0.11 (-0.08) |

The split of the tank's own sources moves more than their sum. With 3 cycles alone the coil rose by 0.9 dB and the pair fell by 0.7 dB in band 4 at tt, and with both changes the pair and the tail device fell by 0.6 dB at ff_cold while the worst case moved by 0.08 dB. The split is therefore good to about 1 dB, the sum to about 0.1 dB.

## Levers not taken

| lever | saving | effect |
|---|---|---|
| 8 bias points instead of 16 | 7 s per tank .noise | +0.10 to +0.17 dB at tt |
| first kick at 3 ns, where the amplitude has settled, instead of 1.6 ns | costs about 9 s per kick run | +0.14 to +0.22 dB at 6.56 GHz, tt |
| one tank run for both targets | about 50 s | the tank sources of the two targets differ by 0.58 dB at tt, which by our sum moves the worst case by 0.23 dB |
| sweep kicks from 4 ns, 1.5 or 1 ns apart | up to 3 s per sweep | tail gate pushing moves by up to 600 MHz/V, pn by -1.0 to +0.5 dB |
| one ngspice process for several frequency runs | at most 0.8 s per run (start-up and operating point) | not tried |

Candidate bands that cannot lock still get their run. At tt, ss_hot and ff_cold they ended 7 to 31 MHz beyond the target, while the band model's own error at the predicted vctrl was up to 11 MHz, so the model alone cannot drop them safely.

## Pushing

The sweep fits each cycle's frequency against the cycle averages of the kicked nodes and a linear drift. The tail gate sits on the 9.6 pF filter capacitor, so its 40 fC kick steps it by only 3.6 mV and moves the frequency by 0.3 to 6 MHz. The frequency follows through the amplitude and takes about 1 ns to settle, while the varactor gates kicked before it are still decaying. The fit therefore takes part of the tail's step for drift or for the gates.

We checked it with one small kick on one node at 4 ns against the same run without the kick, both in the test circuit, and read the settled frequency difference from 5.2 to 7 ns. The tail gate's response was linear from 10 to 80 fC at tt.

| case | tail gate, single kick | tail gate, sweep fit | g3, single kick | g3, sweep fit |
|---|---|---|---|---|
| tt, band 4, 0.767 V | -687 MHz/V | -482 MHz/V | -263 MHz/V | -270 MHz/V |
| ss_hot, band 1, 0.755 V | -94 MHz/V | -38 MHz/V | -290 MHz/V | -306 MHz/V |
| ff_cold, band 8, 0.908 V | -1463 MHz/V | -895 MHz/V | -232 MHz/V | -219 MHz/V |

The g3 group agrees within 6%, so the varactor gates, the largest source at tt and ss_hot, stand. The tail filter's share is read 3 to 4 dB low at tt and ff_cold. Scaled by the single-kick pushing, band 8 at ff_cold comes to about -107.2 dBc/Hz and band 4 at tt to about -108.2 dBc/Hz, and ss_hot stays the worst corner at -106.3 dBc/Hz. These are our sums from the printed sources, not runs. Starting the sweep's kicks at 4 ns instead of 3 ns moved the fitted tail pushing of band 4 at tt from -482 to -76 MHz/V and that of band 12 from -123 to -510 MHz/V, and spacing them 1 ns apart as well gave -692 and +172 MHz/V. In band 4 at tt, a fit against g - vctrl in place of g, with the tail kicked first and the cycles just after each kick left out, came within 20% of the single kicks. It is not in the bench yet, because it moves the row by more than 0.2 dB and needs its own check at every corner.

## Model bench

The model bench calls `oscillator_noise BAND VCTRL OUT` once, at the lock point nearest 6.4 GHz. It takes the new kick run and .noise decks with it. `oscillator_noise_quick BAND VCTRL OUT` writes the same figures with 8 bias points and 50 steps a cycle in the kick run. Both were run at tt in band 6 at 0.549 V, from one sweep.

| form | kick run, s | .noise, s | pn at 1 MHz, dBc/Hz | 1/f² part, dBc/Hz | flicker corner, kHz |
|---|---|---|---|---|---|
| full, before | 79.5 | 33 | -109.92 | -110.57 | 161 |
| full | 34.2 | 18.9 | -109.78 | -110.32 | 133 |
| quick | 21.2 | 11.5 | -109.57 | -110.19 | 153 |

The .noise time before is that of the single-frequency deck timed in band 3, and its densities are the same as those of the two-frequency deck. The bias sources (bias block, varactor bias, varactor gates) come from the sweep and are the same in all three. The sweep (about 18 to 27 s) and the tank .ac (1 s) are common to both forms.

## Figures before and after

pn_1mhz_dbc of the phase_noise bench, and the CPU of the whole bench with its ngspice runs (user and system). Before is the unchanged bench (tt from its signoff run, the other corners run by hand with the same header and cells), conversion is the bench on the test circuit with the standard frequency runs, and after adds the changes above.

| corner | before | conversion | after | CPU before, s | CPU conversion, s | CPU after, s |
|---|---|---|---|---|---|---|
| tt | -108.63 | -108.63 | -108.55 | 605 | 597 | 463 |
| ss_hot | -106.31 | -106.30 | -106.28 | 481 | 449 | 327 |
| ff_cold | -109.54 | -109.49 | -109.57 | 640 | 572 | 462 |

Under signoff at tt the bench now takes 429 s of CPU (421 s user, 8 s system, cpu_minutes 7.08) against 605 s in the run of the unchanged bench.

The conversion moved the lock points by up to 2 mV, since the frequency is now taken from 3 ns on with the amplitude settled, where the old runs took it from 1.5 ns, and pn by +0.05 dB at most.
