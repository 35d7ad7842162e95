# Filter preset too slow at slow devices and wcs passives

## Symptom

At ss, 1.14 V and -40 °C the preset did not bring vctrl within 10 mV of vmid in the 580 ns that the filter bench then simulated. vctrl was still 33 mV low at the end of the run, and the settling measure failed (benches/lpf.sp with its 1 kohm stand-in for vmid, ss_cold_wcs and ss_cold_bcs, schematic). The same deck run for longer at ss_cold_wcs settled after 1268 ns.

## Cause

There are two causes, and each one alone misses the 1 µs start-up budget.

- The transmission gate sees vdd/2 of gate drive on each device. With slow devices at -40 °C both devices sit near threshold, and the switch rose to about 9 kohm near the end of settling, against the 8.8 kohm of R1 in series with C1.
- The bench fed vmid through 1 kohm, while the bias block's vmid divider has a source resistance of 6 kohm. Closing the switch onto C1 pulls vmid down by 80 to 110 mV, and vmid then recovers with C1 hanging on it through R1. With the bias block feeding vmid, the first cut of the filter missed 1 µs at tt as well (1046 ns).

## Fix

- The preset switch is three times wider (NMOS 12 um, PMOS 24 um).
- The filter bench now takes vmid from the bias block itself, with diode loads on its current outputs, and judges settling against the settled vmid instead of the dipping one. It also prints the leakage of the off switch at both ends of the control range.

The wider switch adds about 13 fF to vctrl. The zero and pole move by at most 1.6%, and the off-switch leakage at 125 °C triples. The remaining misses come from the vmid source resistance. A vmid divider of 16 um rppd units in the bias block (2.1 kohm source, about 95 µA more from the supply at tt) brings every case inside 1 µs. That change was run with a modified copy of the bias block and is not part of the design.

## Results

Preset settling is the time from the preset edge until vctrl stays within 10 mV of the settled vmid, from vctrl = 0.3 V. Leakage is the current that the off switch drives into vctrl, at vctrl = 0.3 V. All figures come from benches/lpf.sp (schematic) as committed, except the last column, which uses the modified bias block.

| corner | first cut | wider switch | leakage, first cut | leakage, wider switch | wider switch, 16 um vmid divider |
|---|---|---|---|---|---|
| tt | 1046 ns | 981 ns | 0.004 nA | 0.012 nA | 528 ns |
| ss_hot | 1272 ns | 1167 ns | 0.64 nA | 1.92 nA | 638 ns |
| ff_cold | 845 ns | 810 ns | 0.009 nA | 0.026 nA | 431 ns |
| ss_cold_wcs | 1713 ns | 1307 ns | 0.001 nA | 0.002 nA | 892 ns |
| ss_cold_bcs | 1276 ns | 922 ns | 0.001 nA | 0.002 nA | 643 ns |
| ff_hot_low | 801 ns | 769 ns | 0.78 nA | 2.35 nA | 396 ns |
| ss_bcs | 888 ns | 799 ns | 0.64 nA | 1.92 nA | 441 ns |
| ff_wcs | 1233 ns | 1192 ns | 0.009 nA | 0.026 nA | 634 ns |

At 2.35 nA, 100 µs of standby moves vctrl by about 10 mV (3.4 MHz at the output for 335 MHz/V). The leakage figures are meant for the model's standby case.
