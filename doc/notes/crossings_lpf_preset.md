# Filter preset too slow at slow devices and wcs passives

## Symptom

At ss, 1.14 V and -40 °C the preset did not bring vctrl within 10 mV of vmid in the 580 ns that the filter bench then simulated. vctrl was still 33 mV low at the end of the run, and the settling measure failed (benches/lpf.sp with its 1 kohm stand-in for vmid, ss_cold_wcs and ss_cold_bcs, schematic). The same deck run for longer at ss_cold_wcs settled after 1268 ns, against the 1 µs start-up budget.

## Cause

The first cut had one preset switch, on vctrl, so C1 charged through R1 (8.8 kohm) and the switch in series. Three things added up.

- The transmission gate sees vdd/2 of gate drive on each device. With slow devices at -40 °C both devices sit near threshold, and the switch rose to about 9 kohm near the end of settling.
- The bias block's vmid divider has a source resistance of 6 kohm, while the bench fed vmid through 1 kohm. Closing the switch onto C1 pulls vmid down, and vmid then recovers with C1 hanging on it. With the bias block feeding vmid, the first cut missed 1 µs at tt as well (1046 ns).
- wcs passives raise every resistor and capacitor in that path, so ss_hot, ss_cold_wcs and ff_wcs are the slowest cases.

## Attempts

Preset settling is the time from the preset edge until vctrl stays within 10 mV of the settled vmid, from vctrl = 0.3 V. Leakage is the current that the off switches drive into vctrl at vctrl = 0.3 V, at ff_hot_low. All figures come from benches/lpf.sp with vmid from the bias block (schematic).

| preset switches | tt | ss_hot | ss_cold_wcs | ff_wcs | leakage |
|---|---|---|---|---|---|
| vctrl 4 um (first cut) | 1046 ns | 1272 ns | 1713 ns | 1233 ns | 0.78 nA |
| vctrl 12 um | 981 ns | 1167 ns | 1307 ns | 1192 ns | 2.35 nA |
| vctrl 12 um, bias block with a 16 um vmid divider | 528 ns | 638 ns | 892 ns | 634 ns | 2.35 nA |
| vctrl 4 um, zero node 12 um | 616 ns | 740 ns | 784 ns | 751 ns | 3.13 nA |
| vctrl 4 um, zero node 8 um | 621 ns | 749 ns | 819 ns | 754 ns | 2.35 nA |

Widths are those of the NMOS, and each PMOS is twice as wide. The third row used a modified copy of the bias block (2.1 kohm source, about 95 µA more from the supply at tt), which is not part of the design.

## Fix

We took the last row. The zero node has its own preset switch (NMOS 8 um, PMOS 16 um), so C1 charges from vmid without R1 in the path, and the vctrl switch keeps its first-cut size for C2 and the varactors. The filter then settles within 1 µs at every corner and crossing without a change in the bias block. Both nodes of the filter start from vmid when the preset opens, so no current flows in R1 at that moment.

- The filter bench now takes vmid from the bias block itself, with diode loads on its current outputs, and judges settling against the settled vmid. It also prints the leakage of the off switches at both ends of the control range.
- vmid now dips by 0.2 to 0.26 V while C1 charges, against 0.08 to 0.11 V before, and recovers within the same time. The bank's off-switch nodes follow vmid during that dip, which ends before the band search counts for the first time.
- The zero and pole do not move, because the new switch loads C1 and not C2.
- The leakage at 125 °C is three times that of the first cut. At 2.35 nA, 100 µs of standby moves vctrl by about 10 mV (3.4 MHz at the output for 335 MHz/V). The leakage figures are meant for the model's standby case.
- The preset pin now drives 12 um of NMOS gate instead of 4 um, and the internal inverter drives 24 um of PMOS gate instead of 8 um.

## Results

| corner | settling, first cut | settling, fixed | vmid dip, fixed | leakage, first cut | leakage, fixed |
|---|---|---|---|---|---|
| tt | 1046 ns | 621 ns | 230 mV | 0.004 nA | 0.012 nA |
| ss_hot | 1272 ns | 749 ns | 203 mV | 0.64 nA | 1.92 nA |
| ff_cold | 845 ns | 509 ns | 255 mV | 0.009 nA | 0.026 nA |
| ss_cold_wcs | 1713 ns | 819 ns | 201 mV | 0.001 nA | 0.002 nA |
| ss_cold_bcs | 1276 ns | 573 ns | 198 mV | 0.001 nA | 0.002 nA |
| ff_hot_low | 801 ns | 492 ns | 206 mV | 0.78 nA | 2.35 nA |
| ss_bcs | 888 ns | 509 ns | 201 mV | 0.64 nA | 1.92 nA |
| ff_wcs | 1233 ns | 754 ns | 257 mV | 0.009 nA | 0.026 nA |
