# Amplitude outside 0.6 to 0.8 V over bands and corners (open)

## Symptom

The oscillator bench (benches/vco_bench.sh, schematic, every band at vctrl 0.3 V and vdd - 0.3 V) gives these differential peak amplitudes against the 0.6 to 0.8 V target of the plan:

| corner | amp_min_v | amp_max_v |
|---|---|---|
| tt | 0.582 | 0.871 |
| ss_hot | 0.381 | 0.709 |
| ff_cold | 0.773 | 1.026 |

The lowest value is always band 15 at vctrl 0.3 V and the highest band 0 at vdd - 0.3 V.

## Cause

The tail current is fixed for a given corner, so the amplitude follows the tank resistance. With a coil of constant series resistance the tank resistance grows with the square of the frequency, which alone gives (7.15/5.99)² = 1.42 between the ends of the ff_cold range, more than the 1.33 ratio of the target window. The bank units that are on and the varactors near full inversion lower the Q further at the slow end. On top of that the V/R bias sets the tail current from vdd over an rppd resistor, so the current rises at ff_cold (bcs resistor, 1.26 V) and falls at ss_hot (wcs resistor, 1.14 V).

## Consequences

- At ff_cold the tank swing puts 1.56 V between gate and source of the first divider's slave clock device and 1.36 V on the output buffer's input pair, above the 1.32 V bound. The oscillator's own devices stay within it (bank switch 1.309 V, varactor 1.304 V, pair 1.190 V), with little margin on the bank switch and the varactors.
- At ss_hot band 15 settles at 0.38 V within 4 ns of the start-up kick, so it starts, but with less swing for phase noise than the plan assumed.

## Fix

None yet. A fixed tail current can't hold 0.6 to 0.8 V over a tuning range near 19% and the resistor corners. Two ways out are open, and both change more than the oscillator cell:

- an amplitude control loop inside the oscillator (peak detector against a replica, acting on the tail mirror), which needs no new port;
- a tail current switched with the band code, which needs band bits on the oscillator's port list.
