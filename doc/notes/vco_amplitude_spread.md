# Amplitude outside 0.6 to 0.8 V over bands and corners (open)

## Symptom

The plan asks for 0.6 to 0.8 V differential peak over corners in every band that can lock inside 6.24 to 6.56 GHz. The vco bench (benches/vco_bench.sh, schematic) now prints the amplitude over every run as well as over the runs that lie in 6.24 to 6.56 GHz, which are the states the loop can hold.

| corner | every band, 0.3 V and vdd - 0.3 V | lock points only | tail current |
|---|---|---|---|
| tt | 0.660 to 0.846 V | 0.714 to 0.782 V | 2.05 mA |
| ss_hot | 0.463 to 0.679 V | 0.559 to 0.640 V | 1.69 mA |
| ff_cold | 0.846 to 1.006 V | 0.864 to 0.924 V | 2.49 mA |

The first cut gave 0.39 to 1.04 V over every band, with its 24 fF bank units and older varactors. At the lock points the spread is now mostly a spread between corners.

## Cause

The tail current is fixed at a corner, so the amplitude follows the tank resistance. With a coil of constant series resistance the tank resistance grows with the square of the frequency, which spreads the amplitude over the bands of one corner. At the lock points only 6.24 to 6.56 GHz is used, so that part is about ±5%. The larger part is the bias itself. The V/R bias sets the tail current from vdd over an rppd resistor, so it rises at ff_cold (bcs resistor, 1.26 V) and falls at ss_hot (wcs resistor, 1.14 V), 2.49 mA against 1.69 mA. The coil model has no corner, so nothing in the tank follows the resistor. The lock-point amplitudes span 0.559 to 0.924 V over the corners, a ratio of 1.66 against the 1.33 of the window, so no single tail setting can bring both ends inside.

## Attempts

All runs are the oscillator deck of benches/lib/sim.sh, schematic, 14 ns, at the lock points that gave the smallest and largest amplitude in the vco bench (ss_hot band 8 at 0.75 V and band 0 at 0.39 V, ff_cold band 15 at 0.677 V and band 5 at 0.394 V). The tail mirror's multiplier sets the current (m = 40 is the design).

| attempt | ss_hot band 8 | ss_hot band 0 | ff_cold band 15 | ff_cold band 5 | largest varactor \|Vgs\| at ff_cold |
|---|---|---|---|---|---|
| design, m = 40 | 0.563 V | 0.628 V | 0.871 V | 0.927 V | 1.279 V (vco bench) |
| 1. tail 10% up, m = 44 | 0.628 V | 0.695 V | 0.945 V | 1.004 V | 1.291 V (band 0, 0.3 V) |
| 2. tail 10% down, m = 36 | 0.495 V | 0.558 V | 0.791 V | 0.846 V | |
| 3. band-switched tail, m = 44 for codes 8 to 15 and m = 36 for codes 0 to 7 | 0.628 V | 0.558 V | 0.945 V | 0.846 V | |

- Attempt 1 brings ss_hot inside the window (0.63 to 0.70 V) and takes ff_cold further out, to 1.0 V. The varactor stays within the 1.32 V bound.
- Attempt 2 brings ff_cold almost inside (0.79 to 0.85 V) and drops ss_hot to 0.50 V.
- Attempt 3 gives the higher codes, which run at lower frequency and lower tank resistance, more current. A step of ±10% overturns the order inside a corner, so a smaller step would flatten it. It does little for the corner spread (0.56 to 0.63 V at ss_hot, 0.85 to 0.95 V at ff_cold), since at ss_hot the lock points sit in codes 0 to 8 and at ff_cold in codes 5 to 15. It would also need band3 on the oscillator's port list.

The best of the three for the phase-noise row is attempt 1, which lifts the ss_hot minimum from 0.559 V to about 0.63 V, but it puts ff_cold near 1.0 V. We kept the design current, because the phase-noise figure of the phase_noise bench is not available yet to say whether ss_hot needs the extra swing.

## Next step

A tail current that does not follow the resistor corner would close most of the gap. Two ways are open: an amplitude loop (peak detector against a replica, acting on the tail mirror), which needs no new port, or a tail reference that mixes the V/R current with one of the opposite corner trend.
