# Detector bench against the loop's mean phase error

## Symptom

The design review (finding 17) asks that the pfd_cp bench's static error without mismatch agree with the loop's mean phase error in lock within 2 ps at every corner. Before the typed-in lock points were removed, the bench read 3.3 and 3.7 ps less negative than the loop at tt and ss_hot (clean-clone CI of commit c5b02b2). With the present design the two benches still disagree by 2.43 ps at ss_hot.

## What the bench prints now

The bench finds its own lock point in its own run, as the loop bench does. It runs the bias block's operating point for vmid, then the logic's band search for 6.4 GHz on the oscillator test circuit (`band_search` of `benches/lib/blocks.sh`), and then runs the chosen band one 0.1 V grid point at a time until two runs lie on either side of 6.4 GHz (`pllmeasure lock-search`). The lock vctrl is the linear crossing between those two runs. The zeros of the three staircases (0.3 V, vdd/2 and vdd - 0.3 V) are interpolated there by the parabola through all three (`pllmeasure zero-at`).

| figure | meaning |
|---|---|
| static_error_nomismatch_ps | zero-charge offset at the lock vctrl, signed as the loop's (feedback early is negative) |
| lock_band | band chosen by the search |
| lock_vctrl_v | vctrl where that band runs at 6.4 GHz |

A mismatch sample skips the search and prints none of the three, because its error is not the mismatch-free one. Only a sample's header loads the kit's mismatch sections (mos_tt_mismatch and the like), which is how the bench tells the two apart. A run of `--samples 2` at tt printed the same static_error_ps (28.90 and 17.14 ps) as the note on the cost and figures of the pfd_cp bench.

The search adds the bias operating point and five oscillator runs at each corner without mismatch. Their ngspice CPU was 12.0 s at tt, 8.9 s at ss_hot and 10.6 s at ff_cold, against 55.2, 44.5 and 61.7 s for the bench's other decks in the same runs. Over the three corners of CI that is about half a core-minute, and the ten samples add nothing.

## Figures

The bench figures come from `signoff sim signoff/gamlock.toml pfd_cp --corner C --samples 0` with the bench of commit 49f4087, and the loop figures from `signoff sim signoff/gamlock.toml loop --corner C` with the loop bench of the same commit, all schematic with the extracted bank. The last column comes from the loop bench's own settling deck of each run, run by hand to 2 µs with the reference step taken out. Up to the step that run repeats the loop bench's mean_error_ps to the last digit at every corner.

| corner | band, bench and loop | lock vctrl, bench and loop | bench | loop, mean over the 20 cycles before 600 ns | difference | loop, mean over the 20 cycles before 2 µs | difference |
|---|---|---|---|---|---|---|---|
| tt | 6, 6 | 0.5611, 0.5622 V | -1.75 ps | -3.32 ps | 1.57 ps | -1.19 ps | 0.56 ps |
| ss_hot | 3, 3 | 0.5946, 0.5944 V | +1.16 ps | -1.27 ps | 2.43 ps | +1.63 ps | 0.47 ps |
| ff_cold | 10, 10 | 0.6435, 0.6436 V | -1.91 ps | -3.07 ps | 1.16 ps | -2.06 ps | 0.15 ps |

The bench's zeros at the three levels were -3.73, -1.53 and -0.40 ps at tt, -4.46, +0.92 and +1.19 ps at ss_hot, and -4.55, -1.96 and -2.19 ps at ff_cold.

## Cause

The loop bench takes its mean error before the loop has settled. After the 100 ps phase step the error undershoots and comes back with the slow closed-loop pole near the filter zero (note on the lock rows missed at the end of a 400 ns transistor run), and at 600 ns it still rises by 1.5 to 1.6 ps per 100 ns at tt and ss_hot. The loop bench's figure is therefore 2.1 ps (tt), 2.9 ps (ss_hot) and 1.0 ps (ff_cold) more negative than the same deck's settled error. Against the settled error the bench agrees within 0.6 ps at every corner.

This part lies in the loop bench, which was not changed here, and the detector bench was not changed to follow the loop's figure.

## Other differences, one at a time

We put the loop's conditions into copies of the decks of the tt runs above one at a time, all at the loop's lock vctrl (0.5622 V), and ran them by hand with ngspice. The staircase decks keep the bench's own settings (10 ps largest step, trtol=1).

| run | zero-charge offset |
|---|---|
| bench, three staircases interpolated | -1.75 ps |
| one staircase at the lock vctrl | -1.40 ps |
| the same, with the loop bench's behavioural feedback edge (tanh of a sine with the measured 62.5 ps rise, through 100 ohm) in place of the TSPC stages | -0.69 ps |
| constant offset in every cycle, two runs around the zero, TSPC feedback | -2.69 ps |
| constant offset, behavioural feedback edge | -2.02 ps |
| the loop bench's settling deck held open (oscillator fixed at 6.4 GHz), constant offset, 10 ps steps | -2.17 ps |
| the loop bench's settling deck, closed, 20 ps steps, settled at 2 µs | -1.19 ps |

- The three levels, each fitted around its own centre and interpolated, gave a zero 0.35 ps more negative than a staircase run at the lock vctrl itself at tt. At ss_hot a staircase centred on the zero at the lock vctrl (0.5946 V, a copy of the ss_hot deck) gave -0.26 ps against the interpolated +1.16 ps. The mid staircase there was centred 10 ps from its zero, so its fit was extrapolated past the last cycle, where the charge no longer follows a line.
- A staircase changes the offset from cycle to cycle, and a cycle's charge depends on the cycle before it (about 0.03 fC per ps of the previous offset at tt). The loop holds one offset in every cycle. At tt the constant-offset runs put the zero 1.3 ps more negative than the staircase, and at ss_hot 0.1 ps (-0.34 against -0.26 ps).
- The loop bench's fitted divider edge moves the zero by +0.7 ps against the TSPC output, with either method.
- The loop bench's deck held open agrees with the detector bench's deck within 0.15 ps once both have the same feedback edge and offsets, so the pump bias, the varactor load, the filter, the trim and enable drivers and the reference path add nothing measurable.
- The remaining 1.0 ps lies between the loop bench's deck held open at 10 ps steps and the same deck closed at 20 ps steps. We did not separate the step size from the closed loop.

The reference edges are the same in both benches (150 ps ramps through 50 ohm into refbuf, with the same loads), and so are the trim code (3), the enables and the filter.

## Judging the agreement in signoff

`signoff help project` describes a [[goal]] as a bound on one figure or one formula of figures, and the only cross-bench goal of this project (total_power_mw) adds two spec rows, each taken at one corner. It gives no way to name a bench's figure at a given corner. `signoff validate` accepted a goal whose value named figures that no bench prints, and even a value that is not a formula, so it does not read the formula and cannot show that one would be judged at each corner. The agreement is therefore left to the pending list.

## The loop's mean taken once settled

The loop bench now steps the reference at 1.2 µs instead of 600 ns, about six of the slow pole's time constants after the undershoot, and takes mean_error_ps over the 20 cycles before it. The model's phase step is still compared over the first 600 ns (loop-times --phase-window), since over the longer settled tail a constant difference of a fraction of a mV in the lock vctrl weighs ever more against an excursion that does not grow: with the whole 1.2 µs the figure rose from 21.8, 30.1 and 19.1% to 26.0, 37.9 and 21.3% on the design of aa66e0f. The settling run got 600 ns longer, which added 1.3 to 1.5 CPU minutes to the loop bench at each corner on this machine (5.2 to 5.4 minutes before, 6.6 to 6.9 after).

| attempt | design, runs | tt bench, loop | ss_hot bench, loop | ff_cold bench, loop |
|---|---|---|---|---|
| 1 | 49f4087, mean before 600 ns (table above) | -1.75, -3.32 ps (1.57) | +1.16, -1.27 ps (2.43) | -1.91, -3.07 ps (1.16) |
| 2 | aa66e0f, mean before 600 ns (clean-clone CI of aa66e0f) | +6.19, +5.05 ps (1.14) | +11.49, +8.68 ps (2.81) | +3.40, +0.54 ps (2.86) |
| 3 | aa66e0f, mean before 1.2 µs | +6.19, +5.90 ps (0.29) | +11.49, +10.39 ps (1.10) | +3.40, +2.99 ps (0.41) |
| 4 | 8efecc6 (down switch turn-off at 5.6 µm, model with switch lags), mean before 1.2 µs | +2.54, +2.40 ps (0.14) | +6.75, +5.45 ps (1.30) | +0.80, -1.67 ps (2.47) |

Attempt 2 has the detector of own latches and the centred loop gain, and attempt 3 the same design with the reference step at 1.2 µs (`signoff sim signoff/gamlock.toml loop --corner C` on a working tree of aa66e0f with the bench change alone). Attempt 4 comes from `signoff sim signoff/gamlock.toml loop model --corner C` and `pfd_cp --corner C --samples 0` on the working tree that became commit 8efecc6. All are schematic with the extracted bank.

With the reference step at 1.2 µs the benches agree within 1.3 ps at tt and ss_hot on both designs, and at ff_cold within 0.41 ps on aa66e0f's pump and 2.47 ps on the final one. The stronger turn-off device moved the loop's error by -4.66 ps at ff_cold and the bench's by -2.60 ps. At ff_cold the loop's error also wanders by about 2 ps between 500 and 950 ns (0.01, -1.85, +0.24, -1.16 and -1.51 ps at 507, 607, 707, 757 and 957 ns) before it holds at -1.75 ps from 1.0 µs on, which tt and ss_hot do not show. The loop has the behavioural divider's edge and the bench the TSPC stages, which earlier moved the zero by +0.7 ps at tt (table above); the runs here do not separate that from the pump. pfd_cp_agreement stays open for ff_cold.

## Next steps

- Loop bench: compare the 20 ps steps of the settling run with 10 ps at ff_cold, and the behavioural divider's edge with the TSPC stages there.
- Detector bench: centre every staircase on its own zero, or hold each offset for two cycles and measure the second, so that the fit neither extrapolates nor sees the previous cycle. Both change the static_phase_error samples, which would then need a new run of all ten.
