# Converter duty cycle out of range

## Symptom

The first cut of c2s drove its output inverters straight from the mirror-loaded amplifier. The duty cycle at the output was 38.6% at tt, 32.2% at ss_hot and 44.0% at ff_cold, against a range of 45 to 55% (benches/c2s.sp, schematic).

## Cause

The amplifier output swung from 0.2 to 1.02 V, with a slower rise through the PMOS mirror and a long low plateau. The first inverter switched near 0.6 V, above the mean of that waveform, so the high phase was short and the error grew at the slow corner.

## Fix

The first inverter is now AC-coupled from the amplifier through 96 fF of cap_cmim and biased at its own threshold by a 31 kohm rppd from its output. It switches at the mean of the waveform. The duty cycle is 48.6% at tt, 48.7% at ss_hot and 48.3% at ff_cold, and 47.9 to 49.6% at the crossings we ran (benches/c2s.sp, schematic). The bias settles within about 10 ns of start-up.
