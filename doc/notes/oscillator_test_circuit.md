# One oscillator test circuit

## Symptom

The oscillator was measured in seven test circuits that disagreed. The vco bench held vctrl behind 8.8 kΩ and 1.5 pF, the model's table and the ISF decks behind 8.8 kΩ and 1.2 pF, the loop bench's band search behind 8.8 kΩ alone, and the behavioural fit behind 100 Ω. The table's runs took their frequency from 1.8 ns on, before the amplitude had settled, and were then moved by the frequency of a divider chain run, while the band search took its frequency over 10 to 20 ns. At tt the model's table and the behavioural fit differed by 1.2 MHz and by 2 to 4% of local gain, and the loop bench covered the difference by giving the model the fit's curve.

## Fix

`benches/lib/oscillator_circuit.sp` is the one test circuit: bias block, varactor bias, oscillator, bank, coil, the first divider with its next stage's estimate, and the output buffer into the converter's clock load, with vctrl behind R1 (8.8 kΩ) and C2 (1.2 pF) beside the varactors. Every deck that measures the oscillator instances it through `oscillator_lines` of `benches/lib/sim.sh`, and every run is the same: a 50 mV kick on the tank, 4 ns at 3.1 ps steps, and the frequency from 3 ns on. `pllmeasure freq --settled 1` fails a run whose amplitude differs by more than 1% between the two halves of that window.

## Settling

A 40 ns run of band 8 at vmid and tt (`.ic` kick of 50 mV) gave these windows:

| window | frequency | differential amplitude |
|---|---|---|
| 1 to 3 ns | 6.33393 GHz | 0.757 V |
| 3 to 5 ns | 6.33341 GHz | 0.731 V |
| 10 to 12 ns | 6.33215 GHz | 0.730 V |
| 35 to 37 ns | 6.33127 GHz | 0.729 V |

The amplitude settles within 0.1% by 3 ns. Band 15 at 0.3 V and ss_hot, the slowest start, swings 0.461 V over 3 to 4 ns and 0.459 V over 4 to 5 ns (0.5% apart). The frequency still drifts by about 0.2 MHz/ns after 3 ns and by 2.6 MHz in all over 40 ns. The kick's swing pushes vctrl 2.9 mV above its source through the varactors, and the excess drains through R1 with a time constant near 14 ns, while the varactor gates settle behind their 20 kΩ. A run long enough to settle within 0.1 MHz would take over 40 ns a point, ten times the budget of the model's table, so every bench takes the same window and describes the same oscillator. The settled oscillator in the loop runs about 3 MHz lower than the table at the same vctrl, which moves the lock vctrl by about 8 mV and nothing else.
