# Slowest band barely oscillating at the slow corner

## Symptom

With the 20 um pair and 6 um bank switches, band 15 at ss_hot reached only 0.10 V (vctrl 0.3 V) and 0.19 V (vctrl 0.84 V) of differential amplitude 14 ns after the start-up kick (benches/vco_bench.sh, bands 0 and 15 only, ss_hot, schematic). Band 0 reached 0.61 V in the same run.

## Cause

Band 15 has the lowest tank resistance of all bands. The tank resistance falls with the square of the frequency for a coil of constant series resistance, and the 15 bank units that are on add their switch resistance. At 125 C the slow devices and the wcs resistor (less tail current from the V/R bias) leave the pair's transconductance only just above 2/Rp, so the oscillation grows too slowly to settle within the run.

## Fix

- The pair was widened to 40 um (20 fingers) a side, which raises its transconductance at the same current.
- The bank switches were widened from 6 um to 10 um to raise the Q of the units that are on.
- The fixed tank capacitor was reduced from 228 fF to 205 fF to return the extra pair and switch capacitance.

Band 15 then settles at 0.43 V (vctrl 0.3 V) and 0.47 V (vctrl 0.84 V) in the same run.

The tank sweep later set the fixed capacitor from the whole tank as loaded (147 fF, see Tank sweep). The varactor and bank changes that followed (see Local oscillator gain spanning 2:1 over the control range, and Fine range below three band steps at ss_hot) moved it to 170 fF.
