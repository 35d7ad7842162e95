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
