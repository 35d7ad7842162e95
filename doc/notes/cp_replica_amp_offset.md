# Replica amplifier offset near 0.3 V at ff_cold

## Symptom

With vctrl at 0.3 V at ff_cold, the up current was 1.9% above the down current (benches/cp.sp, ff_cold, schematic), against 0.7% at tt. The replica node sat 28 mV above vctrl, and the amplifier alone showed the same 28 mV of systematic offset when its output was held at the up source's gate voltage.

## Cause

Near 0.3 V only the PMOS input pair of the amplifier conducts. Its source sits one gate-source voltage above vctrl, while its output device drains into pgate, which the up source needs near 0.78 V at ff_cold. With the first sizing (4 um by 0.5 um) the PMOS source was at 0.82 V, so the output device had 40 mV across it and worked in triode. The two halves of the pair then carried unequal currents at zero input. At 0.3 V the down source is close to the edge of saturation, so every millivolt of offset moves the current by about 0.1%.

## Fix

- The PMOS input pair of the replica amplifier is now 1 um by 3 um, which raises its source and keeps the output device in saturation.
- The loads of both amplifiers are 2 um long, and the NMOS mirror fingers are 1 um by 1 um (from 0.5 um by 0.5 um) to raise their output resistance.

| corner | mismatch at 0.3 V before | after |
|---|---|---|
| ff_cold | 1.9% | 0.84% |

Both figures are DC runs of the pump at code 3 (schematic). The remaining 13 mV of offset comes from the NMOS half, whose tail is in triode at this input level.
