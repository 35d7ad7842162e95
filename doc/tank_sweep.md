# Tank sweep

The tank's fixed capacitance is chosen by a sweep at 6.4 GHz, after Chen (Development of the Compact Low Phase Noise Voltage Controlled Oscillator Using Integrated High-Q Resonator, Chapter 4.2.1 and Table 4.3). The varactors, the bank and the loads stay as drawn. A cap_cmim across the tank brings the total differential capacitance C, taken at band 8 and vctrl = 0.6 V, to each value of the sweep, and the coil model (Q = 10) gets L = 1/(ω²C) at 6.4 GHz. A larger C lowers the phase noise and narrows the tuning range, since the tuning elements become a smaller share of the tank.

## Method

For each C, scripts/tank_sweep.sh runs the following at tt:

- an .ac of the loaded tank with the tail off, which gives the parallel resistance Rp (peak of the differential impedance) and the small-signal Q (from the -3 dB bandwidth);
- three transient runs at band 8 and vctrl = 0.6 V, each correcting the tail current toward 0.7 V differential peak, which give the amplitude, the frequency and the DC power of the oscillator (tail and its 50 uA reference);
- band 0 at vctrl = 0.9 V and band 15 at vctrl = 0.3 V at the same current, which give the ends of the tuning range;
- Leeson's phase noise at 1 MHz from Q, Rp and the amplitude, with F = 3 assumed, then FoM and FoM_T (build/bin/pllmeasure leeson).

The tank is loaded by the first CML divider and by the output buffer driving the converter's clock input, with 8 fF of wire a side. In the .ac run their tails are off along with the oscillator's, because they share the enable.

We use FoM = -L(1 MHz) + 20 log(f0/1 MHz) - 10 log(P_DC/1 mW) and FoM_T = FoM + 20 log(FTR/10%), where FTR is the tuning range in percent of its centre. Larger is better. The thesis text prints a 10 log term in FoM_T, but only the 20 log form reproduces its Table 4.3 (19.8% turns 192.5 into 198.4 dBc/Hz).

Note that the phase noise here is Leeson's estimate. The specification's phase-noise row is judged by the ISF estimate of the phase_noise bench, which comes later.

## Results

Run: scripts/tank_sweep.sh, tt, schematic. The tail current is the setting of the mirror (reference current times the mirror ratio).

| C (pF) | L (nH) | tank Q | Rp (ohm) | tail (mA) | amplitude (V) | f (GHz) | P_DC (mW) | f band 15, 0.3 V (GHz) | f band 0, 0.9 V (GHz) | range (%) | Leeson PN (dBc/Hz) | FoM (dBc/Hz) | FoM_T (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.30 | 2.061 | 7.83 | 672 | 1.513 | 0.700 | 6.3976 | 1.974 | 5.695 | 7.365 | 25.6 | -109.43 | 182.6 | 190.8 |
| 0.35 | 1.767 | 8.11 | 594 | 1.760 | 0.700 | 6.3853 | 2.269 | 5.772 | 7.194 | 21.9 | -110.29 | 182.8 | 189.7 |
| 0.40 | 1.546 | 8.33 | 532 | 2.012 | 0.700 | 6.3752 | 2.563 | 5.833 | 7.072 | 19.2 | -111.03 | 183.0 | 188.7 |
| 0.45 | 1.374 | 8.50 | 481 | 2.267 | 0.700 | 6.3663 | 2.861 | 5.881 | 6.977 | 17.1 | -111.65 | 183.2 | 187.8 |
| 0.50 | 1.237 | 8.65 | 439 | 2.521 | 0.700 | 6.3584 | 3.146 | 5.920 | 6.900 | 15.3 | -112.20 | 183.3 | 187.0 |
| 0.55 | 1.124 | 8.76 | 404 | 2.769 | 0.700 | 6.3514 | 3.427 | 5.952 | 6.833 | 13.8 | -112.69 | 183.4 | 186.2 |
| 0.65 | 0.951 | 8.94 | 348 | 3.227 | 0.700 | 6.3441 | 3.964 | 6.004 | 6.736 | 11.5 | -113.52 | 183.6 | 184.8 |

![Tank sweep](tank_sweep.png)

## Choice

We keep the points that cover 5.95 to 6.90 GHz and give at most -111 dBc/Hz at 27 °C, which leaves 2 dB to the -109 dBc/Hz target at the worst corner for 125 °C (1.2 dB) and for the amplitude and Q at the slow corner. Of these, the best FoM_T is at C = 0.40 pF, which takes L = 1.546 nH and a tail current of 2.0 mA (a mirror ratio of 40 on the 50 uA reference). The fixed capacitor in the oscillator is the difference between 0.40 pF and the 253 fF that the cells and loads bring at band 8 and vctrl = 0.6 V.

At 0.45 pF the phase noise would be 0.6 dB lower for 12% more power and a tuning range 2.1 points narrower. Below 0.40 pF the phase noise misses the -111 dBc/Hz limit.

## Caveats

- The sweep ran with the coil's series resistance set for a fixed series Q of 10.2, so the coil's own Q at 6.4 GHz was 9.7 to 9.9 over these inductances. The coil model now solves its series resistance for a Q of exactly 10 at any inductance. The sweep has not been run again with it, and its Rp and phase noise are slightly pessimistic for that reason.
- The tank Q is small-signal with the pair off. The loss of the pair in operation and the tail noise are not in Leeson's estimate beyond F = 3.
