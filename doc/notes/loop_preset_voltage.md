# Preset voltage missed 6.4 GHz by 30 MHz

## Symptom

The first loop run settled at vctrl = 0.80 V, while the oscillator runs of the same bench had put 6.4 GHz at 0.69 V. The difference is about 30 MHz at 289 MHz/V, so the loop started with a frequency error as well as the 100 ps phase error.

## Cause

Two things. The oscillator runs did not carry the top level's 8 fF wire estimate on each tank node, which the loop deck has through the top-level netlist (about 0.7% of the tank's capacitance, 20 MHz). They also measured from 6 ns, before the amplitude had settled, and took a straight line between vmid and vmid + 0.15 V.

## Fix

The oscillator runs carry the same tank load, run for 20 ns and measure from 10 ns, and the preset voltage is found by two secant steps on f(vctrl). The bench prints the error that remains in the oscillator runs as oscillator_deck_error_mhz. The fit of the behavioural oscillator later showed that the loop deck still runs 3 to 4 MHz below the oscillator runs at the same vctrl at tt, because the oscillator runs leave vctrl behind 8.8 kohm without the filter's C2 and load the first divider with a stand-in. The loop pulls that in well inside its 700 ns.
