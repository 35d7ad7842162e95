# Coil model below Q = 10 at larger inductance

## Symptom

The first coil model set each half's series resistance for a series Q of 10.2, chosen so that the whole model reached Q = 10 at 0.62 nH. An .ac of the model alone at 6.4 GHz gave Q = 9.81 at 1.55 nH and 9.71 at 2.4 nH (tt, schematic), so the tank sweep ran with a coil slightly worse than the plan's Q = 10.

## Cause

The oxide capacitor and substrate resistor at each end are fixed, while their loss relative to the winding grows with the inductance. A fixed series Q can only hold the total at one inductance.

## Fix

The series resistance is now solved from the shunt branches for a differential Q of exactly 10 at 6.4 GHz. The same .ac gives Q = 10.00 at 0.91, 1.55 and 2.47 nH of effective inductance. The tank sweep was then run again with this model, and it chose the same 0.40 pF (doc/tank_sweep.md).
