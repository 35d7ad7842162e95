# Loop bench released the detector at time zero

## Symptom

The first transistor loop run (loop bench, tt, schematic) pumped vctrl from its 0.69 V preset to 1.16 V within 15 ns, before the divider was released. The loop then pulled in from a large frequency error, and 600 ns after the first feedback edge the phase error was still moving by 10 ps over the last 20 reference cycles.

## Cause

The detector's reset was released 1 ns before the reference delay. After the delay was folded into one reference period it was under 1 ns, so the release time came out negative and the PWL source's time points were not increasing. ngspice warned and dropped the hold, so the detector ran against a stopped feedback clock from the start.

## Fix

The release is now timed from the first feedback edge of the slice (1 ns before the reference edge that meets it), and the slice itself holds the detector in reset throughout, so its first feedback edge is that of the long run.
