# Fine range below three band steps at ss_hot

## Symptom

Each band's fine range must cover at least three band steps (gamlock architecture, section Oscillator), so that the loop keeps range to pull in and to track temperature after the band search. The first cut gave 3.19 steps at tt and 2.60 at ss_hot (overlap_pct of 219% and 160% in the vco bench). After the varactor change for a flat local gain (see Local oscillator gain spanning 2:1 over the control range), ss_hot still gave 2.94 steps with the 24 fF bank units.

## Cause

The band step is a cap_cmim step, which grows by 10% at the wcs capacitor corner, while the varactors' swing of capacitance is set by the MOS devices and grows far less. The control range also shrinks to 0.54 V at vdd = 1.14 V. Both cut the ratio at ss_hot, and the varactors can't simply grow, because their local gain is pinned near 335 MHz/V by the loop filter.

## Fix

The bank unit capacitor is 3.5 um square (18 fF) instead of 4 um (24 fF). The smaller unit raised every band's frequency, so the fixed tank capacitor went from 159 fF to 170 fF to centre the coverage again.

## Results

benches/vco_bench.sh, schematic. The fine range in band steps is 1 + overlap_pct/100.

| corner | unit | smallest overlap | fine range | coverage |
|---|---|---|---|---|
| ss_hot | 24 fF | 194% | 2.94 steps | 5.760 to 6.826 GHz |
| ss_hot | 18 fF | 240% | 3.40 steps | 5.798 to 6.730 GHz |
| tt | 18 fF | 308% | 4.08 steps | 5.982 to 6.875 GHz |
| ff_cold | 18 fF | 386% | 4.86 steps | 6.144 to 6.981 GHz |
