# Dump buffer offset dominated the static error under mismatch

## Symptom

The first two mismatch samples of the pfd_cp bench at tt gave static errors of -17.7 and +20.1 ps at vmid, against -2.7 ps without mismatch (signoff sim with two samples, schematic). The worst of the three control voltages was 25.7 ps, close to the 30 ps row, and the design target is 17 ps in every sample.

## Cause

Between pulses each pump source is steered to the dump node, which the dump buffer holds at vctrl. Every pulse moves the source nodes from the dump to vctrl and back, so any offset between the two carries charge into the filter at every cycle. The down source's drain has the capacitance of up to 228 mirror fingers. The buffer's input pairs were 2 um by 0.5 um, and its offset in the two samples was +9.0 and -15.9 mV (-0.1 mV without mismatch). The static error followed it at about -1.5 ps per mV, which is 0.3 fC per mV.

## Fix

The dump buffer's devices were enlarged for offset: both input pairs 8 um by 1 um in two fingers, the PMOS loads 8 um by 2 um, and the NMOS loads 4 um by 4 um. The tail currents are unchanged.

| sample (tt) | buffer offset before | after | static error at vmid before | after |
|---|---|---|---|---|
| no mismatch | -0.1 mV | | -2.7 ps | |
| 1 | +9.0 mV | | -17.7 ps | |
| 2 | -15.9 mV | | +20.1 ps | |

The input gates add about 0.1 pF to vctrl beside C2.
