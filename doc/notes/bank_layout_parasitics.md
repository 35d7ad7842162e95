# Drawn bank's wiring pulled the top band below 6.56 GHz at ss_hot

## Symptom

The first drawing of the capacitor bank passed DRC and LVS, but its extracted netlist gave a differential capacitance at code 0 of 76.7 fF at tt against 54.6 fF for the schematic, and 80.4 against 57.1 fF at ss_hot. The vco bench at ss_hot with that bank gave f_high_ghz = 6.556 GHz, below the 6.56 GHz of band_high. The same extraction held 117 transistors against the schematic's 24 instances, and one oscillator deck of the vco bench ran in 22 s against 12 s with the schematic bank.

## Cause

- Every unit switch was five 2 um fingers, and the Metal2 straps and Metal3 plates of its two switch nodes faced each other 0.3 um apart along the whole device. The extraction gave 17.3 fF between sp3 and sn3 alone. A capacitance across an off switch adds to the off state directly.
- Each unit's bias resistor reached its switch node through a 9 um Metal1 stub close to the substrate, and each unit had two 1 um pull-downs whose drains sat on the switch nodes.
- Magic extracts every gate finger as its own device, so the 75 switch fingers and 30 pull-downs became 105 devices, each one evaluated by the PSP model at every time step.

## Fix

- Each unit switch is a single 10 um finger (w=10u ng=1) under its unit, so a unit has one device and its two switch nodes leave the finger at opposite ends.
- The pull-downs are gone. The bank's control now pulls mid to vss when the bit is on (xpull, 0.3 um), so an on unit's switch nodes reach vss through its bias resistors, which carry no current.
- The tap from the switch node to the bias resistor climbs on Metal5.
- The extracted bank still adds about 17 fF to the off state and 6 fF to the on state. The fixed tank capacitor went from 170 fF to 163 fF (10.42 um square), which puts the margins of band_high at ss_hot and of band_low at ff_cold near 1.2 and 1.5%.
- The unit has since grown to 4.0 × 3.5 µm and the fixed tank capacitor shrunk to 152 fF, so that coverage holds at the crossings (note on band coverage missed at the crossings). The results below are those of the 3.5 µm unit.

## Results

Bank bench (`signoff run signoff/bank.toml`), extracted, at tt. The schematic column is the bank before the drawing (five fingers a unit, pull-downs on the switch nodes).

| figure | schematic | first drawing | present drawing |
|---|---|---|---|
| capacitance at code 0 | 54.6 fF | 76.7 fF | 71.7 fF |
| capacitance at code 15 | 141.9 fF | 148.6 fF | 148.3 fF |
| mean step | 5.82 fF | 4.79 fF | 5.10 fF |
| dnl_lsb | 0.0002 | 0.095 | 0.042 |
| transistors | 24 instances | 117 | 31 |

vco bench with the extracted bank (`signoff sim signoff/gamlock.toml vco`), present drawing with the 163 fF tank capacitor.

| corner | f_low_ghz | f_high_ghz | overlap_pct |
|---|---|---|---|
| ss_hot | 5.809 | 6.639 | 278 |
| ff_cold | 6.146 | 6.889 | 439 |

## Run time of the extracted bank

With the extraction included as Magic writes it, one oscillator deck of the model bench (three 4.5 ns points at tt, run alone) took 19.3 s against 14.1 s with the schematic bank, and the clean-clone CI of that drawing (commit 5dabfab) took 71.5 minutes. Of the difference, about 12% came from the 15 unit switches as separate devices and the rest from 356 wiring capacitors, 162 of them on 30 floating pieces of the bias resistors that touch only capacitors.

`make extract` now writes the netlist that the loop configuration simulates (`extracted` in `signoff/gamlock.toml`). `netreduce` removes each floating piece by the star-mesh transform, which keeps every capacitance between the remaining nets exact, sums parallel capacitors, and merges identical lines of a kit transistor, rppd or cap_cmim into one with m. The bank's own configuration still judges Magic's netlist as it is. The same deck took 14.4 s with the reduced netlist, and its amplitudes differed from the full extraction's by 0.03% or less. The reduced netlist holds 341 of Magic's 577 fF, because the capacitance of the floating pieces to the substrate reaches no net that carries signal.

The 15 unit switches each carry two rppd bias resistors and two cap_cmim, so after the switches were merged the netlist still held 30 of each, in groups of 1, 2, 4 and 8 on the same nets. Merging those too leaves 36 device lines of 91. One oscillator point at tt (band 8, 0.6 V, 3.5 ns) gave the same frequency to nine digits and the same amplitude to eight, and ran about 4% faster over three runs each (3.82 to 4.06 s of CPU against 3.99 to 4.18 s).
