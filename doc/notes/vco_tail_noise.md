# Tail filter passing its own noise at 1 MHz

## Symptom

The design review of the first transistor loop (finding 16) estimated the oscillator's phase noise at -103.7 dBc/Hz at 1 MHz before flicker, against the -104 dBc/Hz row. Most of it came from the tail current noise, which the frequency pushing (-25 MHz/mA in band 8 at tt) turns into phase noise.

## Cause

The filter between the mirror diode and the tail gate was 25 kohm with 1.9 pF, a pole at 3.35 MHz. At the 1 MHz offset it removed nothing, and its resistor added 20 nV/rtHz of its own to the tail gate. The mirror multiplied the diode's noise by 40 (2 um by 0.5 um against 40 fingers of the same size on a 50 uA reference), and the short channels gave the diode a large flicker share at 1 MHz.

## Fix

- The filter is now 300 kohm of rppd with 9.6 pF of cap_cmim, and the tail gate adds about 2 pF. The pole is near 45 kHz, so at 1 MHz the resistor leaves about 3 nV/rtHz on the tail gate and the mirror's noise is cut by more than 30 dB. A first try with 150 kohm left 71 pA/rtHz of tail noise at tt.
- The bias block's oscillator output is four times wider (200 uA), and the mirror ratio is 10. Diode and tail are 4 um by 1 um (2 fingers) with m = 4 and m = 40, at the same 2.0 mA tail current as before.
- A restart bypass keeps the 0.3 us restart. A switch across the filter resistor is held on by the inverse of an RC-delayed vco_en (200 kohm, 2 pF), so it opens about 0.22 us after vco_en rises and closes as soon as it falls. The pass and bypass devices are wide (8 um and 16 um) so that the filter capacitor charges through them within the bypass window.

## Results

Tail current noise at 1 MHz, from .noise of the oscillator cell with both tank nodes held at vdd, its own bias and varactor bias (tt, schematic). benches/bias.sp prints the total. The split by device comes from the same circuit run by hand with ngspice's noise contributions, and the first column is that run on the first cut.

| | before | after |
|---|---|---|
| total tail noise | 368 pA/rtHz | 52 pA/rtHz |
| filter resistor | 239 pA/rtHz | 46 pA/rtHz |
| mirror diode (thermal and flicker) | 190 pA/rtHz | 3 pA/rtHz |
| tail device | 35 pA/rtHz | 22 pA/rtHz |

At the same pushing, the filter resistor's share (-106.8 dBc/Hz in the finding) falls by 14 dB, and the tail noise as a whole by 17 dB. benches/bias.sp prints the total as tail_noise_pa: 51.8 pA/rtHz at tt, 37.2 at ss_hot and 69.8 at ff_cold. The phase_noise bench gives the figure that counts. The vco bench runs behind the README's oscillator table were made with the 150 kohm filter. The resistor carries no DC current, so none of their figures depends on it.

Restart was checked by hand (not a committed bench) with the oscillator cell, its bias and a two-inverter enable driver, tank nodes at vdd (tt, schematic, transient): the tail current is within 1% of its final 2.0 mA 95 ns after vco_en rises. The bypass opens 0.22 us after vco_en. Its charge injection leaves the current 0.4% low, which returns with the filter's time constant of about 3.5 us.

## Pushing (open)

The varactor bias was not chosen for low pushing. We kept the taps that flatten the local gain and only measured the pushing that results (vco bench, 5% step of the tail reference at the step that holds 6.4 GHz):

| corner | band, vctrl | pushing | tail noise at 1 MHz | its share at 1 MHz |
|---|---|---|---|---|
| tt | 7, 0.60 V | -28.5 MHz/mA | 51.8 pA/rtHz | -119.6 dBc/Hz |
| ss_hot | 4, 0.57 V | +14.1 MHz/mA | 37.2 pA/rtHz | -128.6 dBc/Hz |
| ff_cold | 10, 0.58 V | -58.9 MHz/mA | 69.8 pA/rtHz | -110.7 dBc/Hz |

The share is (pushing × tail noise)² / (2 × (1 MHz)²). Pushing comes from the amplitude dependence of the varactors' mean capacitance, which is largest where the swing is largest, at ff_cold. The sign changes from tt to ss_hot, so a tap choice that nulls it at one corner will not hold at the others. The phase_noise bench will show whether the ff_cold share needs more filtering.
