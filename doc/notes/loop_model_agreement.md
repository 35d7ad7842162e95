# Model missed the transistor loop by 55%

## Symptom

At tt the loop model, fed with the block measurements of `benches/lib/blocks.sh` (whole parameter file, schematic), was compared with the transistor phase-step run (320 ns after the first feedback edge) and with the behavioural reference-step run of the same bench. The agreement figures were 55.1% for the phase step and 52.2% for the reference step, against a 20% row. The model settled at vctrl = 0.610 V, while the transistor and behavioural loops settled at 0.619 V.

## Cause

The oscillator table is measured with the first divider loaded by a 10 fF stand-in for the next stage. In the loop, cmldiv_a drives cmldiv_b and the rest of the chain, and the behavioural fit's divider chain deck runs 4.37 MHz slower than the oscillator deck at the same vctrl (chain_offset_mhz, tt). At the local gain of 395 MHz/V that is 11 mV of vctrl, which is half of the transistors' own excursion after the phase step (19 mV rms).

## Attempts

| attempt | what changed | phase_step_pct | ref_step_pct |
|---|---|---|---|
| 1 | block parameters as measured | 55.1% | 52.2% |
| 2 | the same file with every oscillator row moved by -4.37 MHz by hand | 12.0% | 18.8% |

Both attempts use the same tt runs. The second only checks the cause, and its file is not a measurement.

## Fix and later attempts

The block measurements now move every oscillator row by the difference between the settled frequency of the divider run, which carries the whole chain, and the table's own run in the lock band at vmid. This also takes out the bias of the table's short runs, which end before the amplitude has settled.

| attempt | what changed | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 3 | rows moved by the chain's frequency over the table's own window (-0.54 MHz at tt) | not compared | | |
| 4 | rows moved by the chain's settled frequency (-1.96 MHz at tt), detector, pump and oscillator changes in, 400 ns run | phase step 90.5%, reference step 17.6% | 138.4%, 17.5% | 42.6%, 16.9% |

Attempt 4 comes from `signoff sim signoff/gamlock.toml loop` at every corner (schematic against the model). The reference step now agrees within the row at every corner. The phase step does not. After the detector and oscillator changes the transistor loop's phase error has a slow tail (2 to 3 ps left after 400 ns at tt and ss_hot), and its mean error in lock (-10.7 ps at tt, -7.6 ps at ss_hot) is not the detector offset that the model takes from the pfd_cp-style runs of the block measurements (-2.2 ps at tt). The vctrl excursion of a 100 ps step is only about 20 mV rms, so a few mV of difference in the lock vctrl and the tail decide the figure. The next step is to take the detector offset and the pump's both-on charge from the loop's own lock state, not from a separate detector run.

## The comparison moved to the settling run

The lock rows now take the two-run substitute (note on the lock rows missed at the end of a 400 ns transistor run), so the 100 ps phase step is compared with the behavioural settling run, whose detector, pump, filter, reference buffer and bias are transistors and whose oscillator and divider are fitted at the corner. The settling run lasts 600 ns before the reference step, and the phase-step window is 0 to 590 ns.

| attempt | what changed | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 5 | phase step compared with the settling run, reference step at 600 ns, model rows from the block table | phase step 38.7%, reference step 21.8% | not run | not run |
| 6 | the model's lock-band rows from the behavioural oscillator fit | phase step 10.3%, reference step 17.3% | 10.8%, 18.0% | 6.5%, 15.6% |

Attempt 5 comes from the loop bench at tt run by hand (benches/command.sh, schematic). Its model settled 4 mV below the settling run before the step and ended 4.5 mV above it after the step. The block table's 4.5 ns oscillator runs put the frequency at the preset voltage 1.2 MHz above the curve that the behavioural oscillator is fitted to (20 ns runs moved by the divider chain deck), and its local gain 2 to 4% lower, so the two sides of the comparison described two different oscillators. Attempt 6 gives the model the lock band's curve of the fit, sampled every 50 mV, so that the comparison tests the model's detector, pump and filter against their transistors with the oscillator held common. At tt it was computed from the files of attempt 5's run with `pllmodel transient` and `pllmeasure agreement`, and at ss_hot and ff_cold it comes from the loop bench run by hand with the change in (benches/command.sh, schematic). Both rows are met at every corner.

The model still rises faster than the settling run in the first 50 ns after the reference step (0.639 V against 0.622 V at 50 ns, tt), which is most of what is left of the reference-step figure.

## The model on its own parameter file

Attempt 6 held the model's oscillator common with the settling run by giving the model the fit's curve, so the rows covered only the detector, pump and filter (review finding 19). The block measurements now run on the one oscillator test circuit and take their frequency once the amplitude has settled (note on the one oscillator test circuit), and the behavioural oscillator takes the model's own curve of the band with the divider figures of the same block runs. The model runs on the parameter file as measured.

| attempt | what changed | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 7 | model on its own parameter file, behavioural oscillator on the model's curve | phase step 11.6%, reference step 17.0% | 14.7%, 18.2% | 11.0%, 15.6% |

Attempt 7 comes from the clean-clone CI run of commit a355c94. At the preset vctrl the model's curve and the behavioural oscillator differ by 11, 29 and 3 kHz and by 0.3, 0.5 and 0.4% of local gain at tt, ss_hot and ff_cold, and the bench stops if they differ by more than 0.5 MHz or 1%. The whole-transistor loop with the model beside it is not rerun yet (pending list, loop_transistor_corners).

## The pump's switches in the model

The loop gain was centred (pump 214 µA, C1 20.4 pF, C2 0.64 pF) on the model's linear analysis alone. The first clean-clone `.ci/run` after it (commit aa66e0f) then missed both rows:

| attempt | what changed | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 8 | detector of own latches, loop gain centred (clean-clone CI of aa66e0f) | phase step 21.8%, reference step 23.7% | 30.1%, 27.0% | 19.1%, 23.0% |

The same waveforms averaged over one reference period agree within 5.9, 7.8 and 4.9% (computed from the run's files), so the loop dynamics hold and the difference lies inside each cycle. The model put each cycle's charge into vctrl from the detector's edges on, while the transistors' pump delivers it 0.3 to 0.7 ns later. In lock the transistors also show a dip of about 10 mV at ss_hot inside each pulse, and the model none. The up switch's current reaches vctrl 29 to 63 ps after the down switch's (note on the static phase error over many seeds), so the net current is a negative lobe and then a positive one of the same charge. With C2 down from 1.2 to 0.64 pF each lobe moves vctrl almost twice as far as before.

Two circuit answers were tried first at ss_hot, with `signoff sim signoff/gamlock.toml loop model --corner ss_hot` (schematic with the extracted bank, down switch turn-off at 5.6 µm):

| attempt | what changed | ss_hot phase step | ss_hot reference step | bandwidth |
|---|---|---|---|---|
| 9 | C2 back to 1.2 pF | 20.3% | 17.1% | 3.27 to 5.38 MHz at ss_hot; the linear model puts ff_cold at 5.86 MHz and 55.3° |
| 10 | C2 0.95 pF | 23.5% | 20.1% | 3.23 to 5.31 MHz at ss_hot |

Neither holds the phase step, and the larger C2 gives up the bandwidth's margin at ff_cold, so C2 stays at 0.64 pF and the model follows the pump instead. The detector runs of the block measurements now print two more figures, interpolated to zero charge like the rest:

- moment_cs, the net current's first moment over the cycle, ∫ t i dt. For two equal pulses of current I and width w, the up one a skew s behind the down one, it is I s w.
- centroid_s, the centroid of the current's magnitude after the feedback edge, which for the same pulses is the down switch's lag plus (w + s) / 2.

The model (src/model/loop.cpp) turns the two into the up and down switches' lags behind its detector states, with I the pump's current at vmid and w its reset pulse. The pump then runs on the switches, and a cycle's charge counts once both have opened.

| attempt | what changed | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 11 | down switch lag taken at its gate's half-supply crossing, skew from moment_cs | 16.9%, 15.5% | 20.6%, 14.4% | 14.7%, 16.9% |
| 12 | both lags from centroid_s and moment_cs | 13.1%, 14.4% | 14.2%, 13.3% | 13.5%, 16.0% |

Attempts 11 and 12 come from `signoff sim signoff/gamlock.toml loop model --corner C` at each corner, schematic with the extracted bank, the first on the working tree before commit 8efecc6 and the second on that commit's design. In attempt 11 the model's dip came about 0.1 ns before the transistors', because the down switch conducts only near the top of its gate's swing. The model now puts the down switch 217, 285 and 160 ps behind its detector state at tt, ss_hot and ff_cold, and the up switch 24, 42 and 15 ps behind that. The reference step moves the loop at 1.2 µs instead of 600 ns in both (note on the detector bench against the loop's mean phase error), and the phase step is still compared over its first 600 ns.
