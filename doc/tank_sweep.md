# Tank sweep

The tank's fixed capacitance is chosen by a sweep at 6.4 GHz, after Chen (Development of the Compact Low Phase Noise Voltage Controlled Oscillator Using Integrated High-Q Resonator, Chapter 4.2.1 and Table 4.3). The varactors, the bank and the loads stay as drawn. A cap_cmim across the tank brings the total differential capacitance C, taken at band 8 and vctrl = 0.6 V, to each value of the sweep, and the coil model (Q = 10) gets L = 1/(ω²C) at 6.4 GHz. A larger C lowers the phase noise and narrows the tuning range, since the tuning elements become a smaller share of the tank.

## Method

For each C, benches/tank_sweep.sh runs the following at tt:

- an .ac of the loaded tank with the tail off, which gives the parallel resistance Rp (peak of the differential impedance) and the small-signal Q (from the -3 dB bandwidth);
- three transient runs at band 8 and vctrl = 0.6 V, each correcting the tail current toward 0.7 V differential peak, which give the amplitude, the frequency and the DC power of the oscillator (tail and its 50 uA reference);
- band 0 at vctrl = 0.9 V and band 15 at vctrl = 0.3 V at the same current, which give the ends of the tuning range;
- Leeson's phase noise at 1 MHz from Q, Rp and the amplitude, with F = 3 assumed, then FoM and FoM_T (build/bin/pllmeasure leeson).

The tank is loaded by the first CML divider and by the output buffer driving the converter's clock input, with 8 fF of wire a side. In the .ac run their tails are off along with the oscillator's, because they share the enable.

We use FoM = -L(1 MHz) + 20 log(f0/1 MHz) - 10 log(P_DC/1 mW) and FoM_T = FoM + 20 log(FTR/10%), where FTR is the tuning range in percent of its centre. Larger is better. The thesis text prints a 10 log term in FoM_T, but only the 20 log form reproduces its Table 4.3 (19.8% turns 192.5 into 198.4 dBc/Hz).

Note that the phase noise here is Leeson's estimate. The specification's phase-noise row is judged by the ISF estimate of the phase_noise bench, which comes later.

## Results

Run: benches/tank_sweep.sh, tt, schematic. The tail current is the setting of the mirror (reference current times the mirror ratio).

| C (pF) | L (nH) | tank Q | Rp (ohm) | tail (mA) | amplitude (V) | f (GHz) | P_DC (mW) | f band 15, 0.3 V (GHz) | f band 0, 0.9 V (GHz) | range (%) | Leeson PN (dBc/Hz) | FoM (dBc/Hz) | FoM_T (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.30 | 2.061 | 8.05 | 685 | 1.489 | 0.699 | 6.3919 | 1.928 | 5.694 | 7.350 | 25.4 | -109.59 | 182.9 | 191.0 |
| 0.35 | 1.767 | 8.29 | 603 | 1.740 | 0.700 | 6.3805 | 2.226 | 5.771 | 7.183 | 21.8 | -110.43 | 183.0 | 189.8 |
| 0.40 | 1.546 | 8.47 | 538 | 1.997 | 0.700 | 6.3714 | 2.527 | 5.831 | 7.063 | 19.1 | -111.13 | 183.2 | 188.8 |
| 0.45 | 1.374 | 8.62 | 485 | 2.256 | 0.700 | 6.3634 | 2.829 | 5.879 | 6.971 | 17.0 | -111.73 | 183.3 | 187.9 |
| 0.50 | 1.237 | 8.74 | 442 | 2.516 | 0.700 | 6.3564 | 3.122 | 5.918 | 6.896 | 15.3 | -112.27 | 183.4 | 187.1 |
| 0.55 | 1.124 | 8.83 | 406 | 2.772 | 0.700 | 6.3503 | 3.415 | 5.951 | 6.831 | 13.8 | -112.74 | 183.5 | 186.2 |
| 0.65 | 0.951 | 8.98 | 348 | 3.253 | 0.700 | 6.3440 | 3.975 | 6.003 | 6.739 | 11.6 | -113.56 | 183.6 | 184.9 |

![Tank sweep](tank_sweep.png)

## Choice

We keep the points that cover 5.95 to 6.90 GHz and give at most -111 dBc/Hz at 27 °C, which leaves 2 dB to the -109 dBc/Hz target at the worst corner for 125 °C (1.2 dB) and for the amplitude and Q at the slow corner. Of these, the best FoM_T is at C = 0.40 pF, which takes L = 1.546 nH and a tail current of 2.0 mA (then a mirror ratio of 40 on a 50 uA reference, now 10 on 200 uA). The fixed capacitor in the oscillator is the difference between 0.40 pF and what the cells and loads bring at band 8 and vctrl = 0.6 V (253 fF in the first run of the sweep, 251 fF in this one, with the loads now coupled through cap_cmim).

At 0.45 pF the phase noise would be 0.6 dB lower for 12% more power and a tuning range 2.1 points narrower. Below 0.40 pF the phase noise misses the -111 dBc/Hz limit.

## Caveats

- The tank Q is small-signal with the pair off. The loss of the pair in operation and the tail noise are not in Leeson's estimate beyond F = 3.
- The loads are the first divider and the output buffer as they now take the tank, through cap_cmim.
- The sweep ran with the first varactor groups (taps 0.7, 0.9 and 1.1 V at tt, three groups of 5 devices) and 24 fF bank units. The oscillator now has taps at vdd/2, 0.7 vdd and vdd, groups of 3, 4 and 9 devices and 18 fF units, and the sweep was not run again with them. Its benches/tank_sweep.sh now sets the new taps.
