# Local oscillator gain spanning 2:1 over the control range

## Symptom

The design review of the first transistor loop (finding 15) measured band 8 at tt with vctrl held by 1.2 pF: 478, 491, 413, 321 and 215 MHz/V over 0.1 V steps from 0.35 to 0.85 V. The loop-gain window is 0.70 to 1.43 of nominal (Icp·R1·Kvco with 335 MHz/V), so both ends of the control range missed the bandwidth rows. The old bench printed a secant between the two ends of each band (312 to 441 MHz/V at tt), which hid this.

## Cause

Each varactor group turns over about 0.4 V below its gate tap, and the turnover spans about 0.4 V because the gate carries most of the tank swing. We measured the large-signal capacitance of one group with an ideal 6.4 GHz drive of 0.25 to 0.48 V a side on the tank node, at every corner (decks run by hand, not committed). With taps at 0.7, 0.9 and 1.1 V the three turnovers sat near 0.3, 0.5 and 0.7 V, so the slope summed to a hump below 0.6 V and nothing was left above 0.8 V.

## Fix

- The taps are now vdd/2, 0.7 vdd and vdd. The top tap is vdd itself through three ladder units that carry no current, because no tap above vdd is available and the top of the control range needs a turnover near 0.8 V.
- The groups hold 3, 4 and 9 devices a side (2 um by 0.25 um, 2 fingers), sized from the measured capacitance curves for the flattest sum over 0.3 V to vdd - 0.3 V at tt, ss_hot and ff_cold and at 0.25 to 0.45 V of swing a side. The f³ factor inside a band was taken into account.
- The top group's coupling capacitor is half the share of the others (24 fF a varactor instead of 50 fF), which keeps its |Vgs| within 1.32 V at ff_cold (see the note on varactor stress at the top tap).
- A fourth group did not help. The search over four taps found no flatter sum than three, because the shortfall sits at the top of the range, where no tap can reach.

The bench now prints the local gain (two runs 0.1 V apart, vctrl held by 8.8 kohm and 1.5 pF) over every step of every band that reaches into 6.24 to 6.56 GHz.

## Results

benches/vco_bench.sh, schematic. The window is 0.70 to 1.43 times 335 MHz/V, scaled by 1.813 V over the corner's Icp·R1 (1.813 V at tt, 1.717 V at ss_hot, 1.910 V at ff_cold).

| corner | local gain, lowest (band, vctrl) | highest (band, vctrl) | largest deviation from a band's mean | window |
|---|---|---|---|---|
| tt | 272 MHz/V (12, 0.85 V) | 396 MHz/V (4, 0.65 V) | 17.1% (band 9) | 234 to 479 MHz/V |
| ss_hot | 298 MHz/V (8, 0.80 V) | 412 MHz/V (2, 0.62 V) | 14.2% (band 3) | 248 to 506 MHz/V |
| ff_cold | 240 MHz/V (12, 0.35 V) | 366 MHz/V (8, 0.72 V) | 20.1% (band 8) | 222 to 454 MHz/V |

In band 8 at tt the local gain is now 282, 293, 344, 371, 330 and 285 MHz/V over the 0.1 V steps from 0.3 to 0.9 V. The short runs of the bench read the gain at the top of the range up to 3% low against 16 ns runs.

Every lock point at every corner lies inside its window, with at least 8% to spare at ff_cold's low end. The deviation from a band's mean stays above the ±15% aimed at, most of all at ff_cold, where the larger swing spreads every turnover wider. The rest of the shape comes from the top group, whose turnover can't move higher than its vdd tap allows.
