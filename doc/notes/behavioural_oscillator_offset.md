# Behavioural loop undershot 10 ps more than the transistor loop

## Symptom

The first behavioural loop was fitted from the oscillator deck alone (f0, kvco and kvco2 from four vctrl values in band 8). Against the transistor loop on the same netlist (loop bench, tt, schematic, 700 ns after the first feedback edge, 100 ps start), its phase error crossed zero about 45 ns earlier and undershot to -26.6 ps, where the transistor loop reached -16.1 ps. The difference over 141 reference cycles was 10.1 ps rms and 21.1 ps at most.

## Cause

The oscillator in the transistor loop ran 3.3 to 3.6 MHz below the fitted curve at the same vctrl, from its tank crossings and vctrl over each reference cycle of that run. The transistor loop therefore started about 4 MHz low and had to raise vctrl by 12 mV, which takes net charge from the pump and leaves little undershoot. The behavioural loop started only 0.5 MHz low.

Two differences between the oscillator deck and the loop account for the offset:

- The oscillator deck holds vctrl through 8.8 kohm only, so the tank's second harmonic moves the varactors' channel side. With a 1.2 pF capacitor on vctrl the same deck ran 2.05 MHz slower (6.39745 against 6.39950 GHz at 0.6575 V, tt, schematic).
- cmldiv_a drives a wire estimate there instead of cmldiv_b and the rest of the chain. The divider chain deck, with both, ran 3.33 MHz slower than the oscillator deck.

## Fix

fit.sh now runs the divider chain with vctrl held by a capacitor of C2's size and moves the fitted curve by the chain's difference from the oscillator deck at the preset voltage over the same 10 to 20 ns window (printed as chain_offset_mhz). The slope still comes from the oscillator deck. With that fit the two trajectories agree within 3.9 ps over all 141 cycles (3.4 ps rms). From the second cycle on the difference stays between 2.3 and 3.9 ps, close to the difference in static phase error (-10.4 ps behavioural, -14.3 ps transistor).

The loop bench's preset voltage carries the same offset, which is why its transistor runs at tt start about 4 MHz below the target rather than the 0.5 MHz it prints as preset_error_mhz.
