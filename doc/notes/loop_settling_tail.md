# Lock rows missed at the end of a 400 ns transistor run

## Symptom

After the detector reset, TSPC output and oscillator changes, the loop bench's whole-transistor run (100 ps phase error, 400 ns after the first feedback edge) gave settled_ps = 2.78 ps at tt and 2.01 ps at ss_hot against the 2 ps of lock_typical and lock_corners. The mean error over the last 20 cycles was -10.7 ps at tt and the final cycle -8.3 ps, so the error was still moving at the end of the run. Earlier cuts of the same bench had met both rows.

## Cause

The last picoseconds decay with the loop's slow closed-loop pole, which lies near the filter zero (R1·C1 = 8.8 kΩ · 24 pF = 211 ns). After a 100 ps step the error undershoots by about 20 ps and comes back with a time constant of about 160 ns. The model shows it without any transistor effect: `pllmodel transient` on the measured tt parameter file (tests/cases/model_tt_measured.txt), band 8, started at its own lock voltage (0.702 V) with a 100 ps step, gives -22.5 ps at 200 ns, -15.0 ps at 300 ns and -9.0 ps at 400 ns, and 3.06 ps of settled_ps over the last 20 cycles before 400 ns. Started 10 mV off the lock voltage, as an imprecise preset would start it, the same run gives 5.33 ps. The rows need about 500 to 600 ns from a 100 ps error.

A transistor run of that length does not fit in CI. The 20 ns slice of the transistor deck projects a 600 ns run at 67 to 78 minutes a corner in a clean-clone CI run, and the 400 ns runs of an earlier clean-clone CI took 44 to 47 minutes a corner, over the 30 minutes a corner above which the specification lets two runs serve in place of the whole-transistor run.

## Fix

The loop bench takes the specification's two-run substitute for the lock rows as well as for the reference step:

- The settling run has the behavioural oscillator and divider fitted at the corner and every other block on transistors. It starts from the preset band and voltage with the feedback 100 ps behind the reference, settles for 600 ns, and then sees the 200 to 201 MHz step. settled_ps is taken over the 20 cycles before the step.
- Ten reference cycles at 201 MHz run with every block on transistors, started in lock at the settling run's vctrl and phase error, and must show 32 output cycles per feedback cycle and a rising vctrl. power_mw comes from them.
- The model repeats the phase step and the reference step from the same start, so phase_step_pct now compares the model with the settling run, as ref_step_pct already did.

The whole-transistor settling run stays as a make target (`make loop-transistor CORNER=tt`, 600 ns), whose result is recorded below.

## Results

In the specification group of a clean-clone `.ci/run` on commit f2ede6c (schematic), settled_ps was 0.95, 1.46 and 0.16 ps at tt, ss_hot and ff_cold over the 20 cycles before the step at 600 ns, with the mean error at -4.4, -4.4 and -3.1 ps. The bench took 23.4 to 23.7 minutes a corner.

`make loop-transistor CORNER=tt` (600 ns, every block on transistors, 60 minutes beside other runs) gave settled_ps = 0.75 ps and a mean error of -4.6 ps over its last 20 cycles, so the whole-transistor loop meets the row once it runs long enough. Its phase error differed from the settling run's by 6.4 ps rms over the 120 cycles, with the largest difference in the undershoot near 120 ns (-15.3 ps on transistors, -28.7 ps in the settling run), and by less than 1.5 ps from 300 ns on. The transistor loop settled at vctrl = 0.583 V and the settling run at 0.578 V, so the fitted oscillator runs about 2 MHz fast against the whole deck at the same vctrl.
