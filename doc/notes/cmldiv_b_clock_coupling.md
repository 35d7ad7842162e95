# Second divider could not be clocked by the first

## Symptom

With the same DC-coupled structure as cmldiv_a, cmldiv_b followed its 3.2 GHz clock with 17 to 54 mV of output instead of dividing (benches/cmldiv_b.sp, tt, schematic).

## Cause

The first divider swings only about 0.14 V single-ended around 1.0 V. With the clock pair stacked under the data pairs, the tail node settled near 0.2 V and both clock devices stayed on over the whole cycle, so the clock could not steer the current. The tank drives cmldiv_a with 0.35 V, which hides the same weakness there.

## Fix

- The clock is AC-coupled through 150 fF of cap_cmim and biased through 21 kohm of rppd from the ib node.
- The ib node is lifted above the mirror diode by a 5.3 kohm rppd, so the clock common mode follows the device threshold.
- The latch pairs were widened (clock 24 um, track and hold 32 um) and the loads raised to about 740 ohm, which gives a latch gain well above one at every corner.

The divider then works at tt, ss_hot and ff_cold (benches/cmldiv_b.sp, schematic). The sizes were settled against the hot, low-resistance case in the note that follows.
