# Divider held at outp = outn in simulation

## Symptom

The first run of cmldiv_b behind cmldiv_a showed its outputs equal to within a microvolt for the whole run, while its clock was swinging (benches/cmldiv_b.sp, tt, schematic). An `.ic` on the outputs did not help, because the next tracking phase erased it.

## Cause

A matched master-slave divider driven by a balanced clock has a symmetric solution, and ngspice has no noise to push the circuit off it. Whether a run leaves that state depends on rounding, so cmldiv_a happened to start and cmldiv_b did not.

## Fix

One slave load in each divider is 2% longer than its partner (2.7 against 2.65 um in cmldiv_a, 2.65 against 2.6 um in cmldiv_b). The offset is within random mismatch and starts the toggle in every run. The same rule applies to any loop deck, since it uses the same cells.
