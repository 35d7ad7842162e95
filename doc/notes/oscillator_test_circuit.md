# One oscillator test circuit

## Symptom

The oscillator was measured in seven test circuits that disagreed. The vco bench held vctrl behind 8.8 kΩ and 1.5 pF, the model's table and the ISF decks behind 8.8 kΩ and 1.2 pF, the loop bench's band search behind 8.8 kΩ alone, and the behavioural fit behind 100 Ω. The table's runs took their frequency from 1.8 ns on, before the amplitude had settled, and were then moved by the frequency of a divider chain run, while the band search took its frequency over 10 to 20 ns. At tt the model's table and the behavioural fit differed by 1.2 MHz and by 2 to 4% of local gain, and the loop bench covered the difference by giving the model the fit's curve.

## Fix

`benches/lib/oscillator_circuit.sp` is the one test circuit: bias block, varactor bias, oscillator, bank, coil, the first divider with its next stage's estimate, and the output buffer into the converter's clock load, with vctrl behind R1 (8.8 kΩ) and C2 (1.2 pF) beside the varactors. Every deck that measures the oscillator instances it through `oscillator_lines` of `benches/lib/sim.sh`, and every run is the same: a 50 mV kick on the tank, 3.0 ns at 3.1 ps steps, and the frequency over the last 0.5 ns. `pllmeasure freq --settled 1` fails a run whose amplitude differs by more than 1% between the two halves of that window.

## Settling

A 40 ns run of band 8 at vmid and tt (`.ic` kick of 50 mV) gave these windows:

| window | frequency | differential amplitude |
|---|---|---|
| 1 to 3 ns | 6.33393 GHz | 0.757 V |
| 3 to 5 ns | 6.33341 GHz | 0.731 V |
| 10 to 12 ns | 6.33215 GHz | 0.730 V |
| 35 to 37 ns | 6.33127 GHz | 0.729 V |

The amplitude settles within 0.1% by 3 ns. Band 15 at 0.3 V and ss_hot, the slowest start, swings 0.464 V over 2.5 to 3 ns and 0.461 V over 3 to 3.5 ns (0.7% apart), and 0.459 V over 4 to 5 ns. The frequency still drifts by about 0.2 MHz/ns after 3 ns and by 2.6 MHz in all over 40 ns. The kick's swing pushes vctrl 2.9 mV above its source through the varactors, and the excess drains through R1 with a time constant near 14 ns, while the varactor gates settle behind their 20 kΩ. A run long enough to settle within 0.1 MHz would take over 40 ns a point, ten times the budget of the model's table, so every bench takes the same window and describes the same oscillator. The settled oscillator in the loop runs about 3 MHz lower than the table at the same vctrl, which moves the lock vctrl by about 8 mV and nothing else.

## Window

The first runs took the frequency over 3 to 4 ns. Over 2.5 to 3.5 ns, the model bench's tables of the clean-clone CI run of commit b921cf7 (87, 86 and 112 points at tt, ss_hot and ff_cold) read 0.14, 0.23 and 0.17 MHz higher on average (0.39 MHz at most), and the worst swing changed by 0.72% between the window's halves (band 13 at 0.3 V, ss_hot). The model's linear analysis on those tables moved bandwidth_low by +0.22, -0.50 and -0.07%, bandwidth_high by +0.05, +0.19 and +0.39%, and phase_margin by under 0.05%. The shorter run takes an eighth off every oscillator deck, so the window was moved.

The window was then cut to 2.5 to 3.0 ns, which takes a seventh off every oscillator deck. We read the tables of the model bench from the clean-clone CI run of commit ce7817f again over the shorter window (the first 3 ns of a 3.5 ns run are the same run). The frequencies moved by 0.07, 0.15 and 0.09 MHz on average at tt, ss_hot and ff_cold (from -0.05 to +0.28 MHz), every point still passed the 1% swing check, and the local gain between adjacent rows moved by 0.4% at most. On those tables the model gave bw_min_mhz 3.238, 3.031 and 3.024 (was 3.245, 3.022 and 3.030), bw_max_mhz 5.226, 5.044 and 5.267 (was 5.212, 5.029 and 5.247), phase margins within 0.05 deg, jitter within 0.001 ps and the same cold lock times. Band 15 at 0.3 V and ss_hot, the slowest start, differs by 0.39% between the halves of the new window. A vco bench run at ss_hot (`signoff sim`, schematic with the extracted bank) moved f_low_ghz, f_high_ghz and overlap_pct by under 0.2%, and a loop bench run at tt moved settled_ps by 0.002 ps, the lock vctrl by 0.3 mV and the agreement figures by under 0.2%.
