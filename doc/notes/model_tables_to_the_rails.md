# Model tables from 0 to vdd and the leakage on vctrl

A relock that leaves the control range must follow the transistors, so the model bench now measures the pump and the lock band's oscillator from 0 to vdd, and the current that vctrl loses in standby. The runs below are the model bench at each corner on the design of 6f3fb15 (schematic with the extracted bank).

## Leakage on vctrl

The leakage deck (`write_leak_deck` in `benches/lib/blocks.sh`) holds vctrl with a source and sweeps it from 0 to vdd in 0.05 V steps, vdd included, at the corner's temperature. On vctrl are the pump behind the detector (pump_en low, pfd_rst high), the filter with its preset off, the oscillator off with its bypass closed and its tank at vdd through the coil, and the wire estimate. The rows give the current drawn out of vctrl, so a negative row feeds it.

| vctrl | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 V | -5.07 nA | -6.49 nA | -14.3 nA |
| 0.3 V | -0.91 nA | -2.47 nA | -2.99 nA |
| 0.6 V | -0.12 nA | -1.45 nA | -0.45 nA |
| 0.9 V | +0.03 nA | -0.64 nA | +0.04 nA |
| vdd | +1.01 nA | +5.23 nA | +1.02 nA |

Splitting the sources at 0.3 V by hand shows where the current comes from. At ss_hot the preset switches' PMOS drains leak 1.9 nA from their wells into vctrl and the zero node. At ff_cold and tt the varactor gates pass 2.8 and 0.8 nA from the varactor bias into vctrl. The pump's switches add 0.1 to 0.35 nA.

The design review gave 0.3 to 1.0 nA at ss_hot between 0.3 and 0.9 V. We measure 0.64 to 2.47 nA there, and the current flows into vctrl, so standby raises vctrl. Over 100 us on C1 and C2 (21 pF) that is 3 to 12 mV at ss_hot and up to 14 mV at 0.3 V and ff_cold, against the review's 1 to 4 mV.

## Pump rows at the rails

The pump deck adds 0, 0.1, 0.2, vdd - 0.2, vdd - 0.1 and vdd to its five points. The sources fall off smoothly as they lose headroom (up current at tt: 216 uA at 0.9 V, 208 at 1.0 V, 124 at 1.1 V; down current 145 uA at 0.1 V). At the rail where a source has no headroom left (down at 0 V, up at vdd) the deck reads the other side's leakage instead, -0.49 and -1.28 nA at tt, -0.82 and -0.98 nA at ss_hot, -0.93 and -2.45 nA at ff_cold. `pllmeasure pump-rows` writes these as zero, since the pump rows stand for the switched current and the leak rows carry the leakage. A negative current beyond 10 nA is refused.

## Oscillator rows beyond the control range

The lock band (or the bands the caller names) gets rows at 0, 0.1 and 0.2 V and from vctrl_high up to vdd in 0.1 V steps, in a table of their own, so that the lock window's figures (local gain spread, amplitude range) never take them. At every corner the rows keep rising to both rails and flatten towards them:

| | tt, band 6 | ss_hot, band 3 | ff_cold, band 9 |
|---|---|---|---|
| 0 to 0.3 V | 6.255 to 6.315 GHz | 6.257 to 6.325 GHz | 6.262 to 6.311 GHz |
| vctrl_high to vdd | 6.509 to 6.542 GHz | 6.514 to 6.545 GHz | 6.507 to 6.550 GHz |
| local gain at the bottom row pair | 139 MHz/V | 159 MHz/V | 110 MHz/V |
| local gain at the top row pair | 28 MHz/V | 26 MHz/V | 53 MHz/V |

The model's monotone cubic handles rows like these without overshoot, and its lock search stays inside vctrl_low to vctrl_high. The new rows do change the slope that the cubic takes at the range's ends in the reached band, because Fritsch-Carlson then takes a weighted harmonic mean of the secants on both sides instead of the three-point end rule. At ss_hot the lock band is also the band of the smallest bandwidth. Its slope at 0.84 V falls from 265 to 244 MHz/V, where a parabola through the three rows around 0.84 V gives 262 MHz/V, and bw_min moves from 3.15 to 3.02 MHz and kvco_min from 256 to 244 MHz/V. At tt bw_min moves from 3.29 to 3.32 MHz and pm_min from 63.1 to 63.2 degrees (band 6 at 0.3 V). ff_cold's figures do not move, because their bands are not reached. The model's curve should keep the slopes at vctrl_low and vctrl_high that the rows inside the range give, so that rows beyond it change nothing inside it.
