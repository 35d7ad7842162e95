# Phase noise set by the tail gate

## Symptom

`signoff sim signoff/gamlock.toml phase_noise --corner tt` (schematic) gave -99.5 dBc/Hz at 1 MHz in band 6 at 6.565 GHz, vctrl 0.684 V, against the -104 dBc/Hz row. Every band that can lock at 6.56 GHz misses the row, and every band at 6.24 GHz meets it.

| target | band | vctrl | phase noise at 1 MHz | tail gate pushing |
|---|---|---|---|---|
| 6.24 GHz | 9 | 0.396 V | -109.4 dBc/Hz | +31 MHz/V |
| 6.24 GHz | 10 | 0.523 V | -109.2 dBc/Hz | -56 MHz/V |
| 6.24 GHz | 11 | 0.737 V | -106.7 dBc/Hz | -179 MHz/V |
| 6.56 GHz | 4 | 0.369 V | -103.1 dBc/Hz | -308 MHz/V |
| 6.56 GHz | 5 | 0.495 V | -100.9 dBc/Hz | -415 MHz/V |
| 6.56 GHz | 6 | 0.684 V | -99.5 dBc/Hz | -505 MHz/V |

## Cause

The tail filter (25 kΩ, 1.9 pF) has its pole at 3.35 MHz, so its resistor's noise, the mirror's and the bias block's reach the tail gate almost whole at 1 MHz. The tail current then moves the frequency through the tank's amplitude and the varactors. The pushing seen at the tail gate runs from +31 to -505 MHz/V over the lock points and is largest at 6.56 GHz and high vctrl. In the worst case the three sources on the tail gate give -103.6 (filter), -104.8 (mirror) and -105.9 dBc/Hz (bias block), and together -99.9 dBc/Hz.

| source (band 6, 6.565 GHz, tt) | dBc/Hz at 1 MHz |
|---|---|
| tail filter | -103.6 |
| tail mirror | -104.8 |
| bias block (ib_vco) | -105.9 |
| varactor gate resistors | -114.1 |
| pair | -116.5 |
| coil | -116.9 |
| tail device | -119.1 |
| varactor bias taps | -124.9 |
| all | -99.5 |
| Leeson, F = 3, Q = 8.3, 0.77 V | -111.6 |

The sources of the tank itself (pair, coil, tail device, bank, varactors and loads) add up to -112.3 dBc/Hz, within 1 dB of Leeson's figure, so the miss lies in the bias path and not in the tank.

## Fix tried

We did not change the oscillator on this branch. A run of the same estimate (with the tank kicks 3 cycles apart instead of 4) on a copy of the netlist with the filter capacitor ten times larger (19 pF, pole at 335 kHz), band 6 at vctrl 0.669 V and tt, gave -106.8 dBc/Hz. The tail gate sources fell to -113.6, -114.8 and -115.9 dBc/Hz, and the varactor gate resistors (-113.6) and the coil (-116.0) then come next.

## After the low-noise tail filter

The oscillator then took a 150 kΩ, 9.6 pF tail filter (pole near 95 kHz) with a restart bypass, a mirror ratio of 10 with long channels, new varactor taps and a smaller bank step. The same signoff command at tt then gave -108.2 dBc/Hz, which meets the row. Five bands can lock at each target now, and the worst case is band 5 at 6.560 GHz, vctrl 0.738 V.

| source (band 5, 6.560 GHz, tt) | dBc/Hz at 1 MHz |
|---|---|
| varactor gate resistors | -112.2 |
| tail filter | -116.1 |
| pair | -117.1 |
| coil | -117.2 |
| varactor bias taps | -119.4 |
| tail device | -119.8 |
| all | -108.2 |
| Leeson, F = 3, Q = 8.5, 0.80 V | -112.0 |

The tail gate's pushing is still -424 to -538 MHz/V in every band at 6.56 GHz, so the filter's own resistor stays the second source. At ff_cold the bench was run by hand on the end bands of each target only (bands 13 and 15 at 6.24 GHz, 5 and 9 at 6.56 GHz), to keep within the time left. The worst was -107.8 dBc/Hz in band 9 at 6.560 GHz, vctrl 0.929 V, led by the tail filter (-110.1) and the varactor gate resistors (-115.6), with the tail gate pushing at -914 MHz/V. The ss_hot figure of -97.5 dBc/Hz (band 6 at 6.242 GHz, vctrl 0.306 V, pushing +501 MHz/V, amplitude 0.58 V) was measured before this change and has not been repeated.

## What the oscillator needs

- The tail filter's pole well below 1 MHz, which the change above provides. Above the pole the resistor's noise at the gate falls as 1/(C·√R), so for a given capacitor a larger resistor lowers both the pole and the noise.
- Less pushing at 6.56 GHz and high vctrl, for example by tail degeneration, because the tail gate's pushing sets the weight of every bias source.
- For the design target of -109 dBc/Hz, less noise from the 20 kΩ varactor gate resistors, which reach the gates unfiltered at 1 MHz and now lead the table.
- The amplitude at ss_hot (0.58 V) costs about 3 dB on the tank's own sources against tt.
