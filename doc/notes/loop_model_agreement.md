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

## Fix

Pending in the block measurements: the oscillator table must be taken with the whole divider chain as the first divider's load, as in the behavioural fit. The remaining difference in the reference step comes from the shape of f(vctrl) between 0.62 and 0.72 V, where the table interpolates between 0.1 V points and the behavioural oscillator uses the fitted quadratic.
