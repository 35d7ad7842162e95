# Tank inputs of the first divider and the output buffer above 1.32 V

## Symptom

The first divider (cmldiv_a) and the output buffer (outbuf) took the tank DC-coupled on their input gates. With the tank at 0.52 V single-ended peak about vdd, their input devices exceeded the 1.32 V device bound of the fast corner (gamlock architecture, section Oscillator). The oscillator bench (benches/vco_bench.sh, every band, schematic) gave the following largest |Vgs| before the change.

| block | tt | ss_hot | ff_cold |
|---|---|---|---|
| cmldiv_a clock devices | 1.51 V | 1.45 V | 1.56 V |
| outbuf input pair | 1.33 V | 1.31 V | 1.36 V |

## Cause

The tank common mode is vdd, because the coil's centre tap sits on the supply. In cmldiv_a the clock pair is stacked under the track and hold pairs, whose sources sit near 0.36 V (tt operating point), so the clock device that is on runs in deep triode with its gate at up to 1.72 V (vdd plus 0.52 V) and its source near 0.25 V. The buffer's pair has the same problem to a smaller degree, because its drains fall to 0.69 V while its gates rise to 1.72 V. In both blocks the stress comes from the gate level and not from the signal swing, so clamping or shrinking the tank swing would only have moved the problem to the oscillator's phase noise.

## Fix

Both blocks now take the tank through cap_cmim and bias their input gates from their own ib node through rppd, in the same way as the second divider.

- A 6.3 kohm rppd between ib and the mirror diode lifts ib about 0.3 V above the diode, and 52 kohm rppd resistors carry that level to the gates. The gate level then follows the device threshold (0.93 V at tt, 1.01 V at ss_hot, 0.85 V at ff_cold in cmldiv_a).
- The coupling capacitors are 122 fF in cmldiv_a and 182 fF in outbuf. They are sized so that the tank loading does not grow, while the gates keep about 80% of the tank swing (a peak-to-peak ratio of 0.78 to 0.83 at tt and ff_cold).
- The bias resistors are long because they appear in parallel with the tank. At 52 kohm they add at most 19 uS to each tank node.
- The lower gate level pulls the tail nodes down (0.13 V at tt in cmldiv_a, 0.17 V in outbuf at the operating point), where the short tail devices lose current. The cmldiv_a tails were widened from 32.5 to 36 um (29 times the diode), and the outbuf tail from 90 to 100 um with its loads raised from 1.3 to 1.45 um, to hold the power and the output swing of the DC-coupled versions.

The port lists are unchanged. The divider gates are the nodes clkp and clkn, and the buffer gates gatep and gaten. The stress list in benches/vco_bench.sh probes those nodes now.

When en is low, xoff pulls the diode node to vss and ib falls to the drop across the shift resistor (about 0.3 V), so the gates stay well inside the bound in standby too.

## Results

Stress is the largest |Vgs|, |Vgd| and |Vds| of the devices whose gates take the tank (the four clock devices of cmldiv_a, the pair of outbuf), with the bench's tank source at 0.52 V single-ended peak about vdd and 6.4 GHz. Tank loading is the fundamental admittance of one input pin at 0.35 V peak, given as capacitance and parallel conductance. All figures are from benches/cmldiv_a.sp and benches/outbuf.sp, schematic.

| cmldiv_a | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| stress_vgs_v | 1.491 | 1.181 | 1.474 | 1.283 | 1.482 | 1.083 |
| stress_vgd_v | 1.407 | 1.048 | 1.384 | 1.167 | 1.398 | 0.912 |
| stress_vds_v | 0.326 | 0.444 | 0.321 | 0.358 | 0.320 | 0.554 |
| power_mw | 3.26 | 3.01 | 2.66 | 2.61 | 3.68 | 3.25 |
| swing_mv (output, differential peak) | 344 | 341 | 291 | 288 | 352 | 343 |
| fmin_ghz at 0.3 V input | | 4.9 | | 4.9 | | 4.9 |
| fmax_ghz at 0.3 V input | 10 | 10 | 8.5 | 8.5 | 10 | 10 |
| load_c_ff | 27.6 | 24.9 | 26.1 | 24.9 | 29.0 | 24.8 |
| load_g_us | 24.6 | 30.7 | 29.6 | 34.0 | 25.4 | 30.4 |

| outbuf | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| stress_vgs_v | 1.325 | 1.198 | 1.351 | 1.286 | 1.300 | 1.121 |
| stress_vgd_v | 1.081 | 0.855 | 1.058 | 0.952 | 1.070 | 0.719 |
| stress_vds_v | 0.865 | 0.999 | 0.882 | 0.928 | 0.844 | 1.073 |
| power_mw | 6.10 | 5.85 | 5.26 | 5.34 | 6.72 | 6.16 |
| swing_diff_mv at the converter input | 496 | 496 | 459 | 454 | 494 | 490 |
| load_c_ff | 33.9 | 32.2 | 31.7 | 31.6 | 35.8 | 32.3 |
| load_g_us | 133 | 123 | 122 | 118 | 136 | 118 |

The divider was swept from 4.9 to 12 GHz, so 4.9 GHz is the lowest point tried and not a measured limit. The old bench did not sweep below 5.9 GHz. Every other device of both blocks was also checked once at ss_hot and ff_cold with the same 0.52 V source. None exceeds 0.82 V apart from the enable inverters, which see only vdd.

Each tank node now sees 57.1 fF and 154 uS from the two blocks at tt, against 61.5 fF and 158 uS before. The divider's conductance rose by 6 uS and the buffer's fell by 10 uS.

## Oscillator bench

The oscillator bench was run once after the change at ff_cold (benches/vco_bench.sh, all 32 runs, schematic). The tank reached 0.78 to 1.04 V differential peak.

| device group | before, largest \|Vgs\| | after, largest of \|Vgs\|, \|Vgd\|, \|Vds\| |
|---|---|---|
| divider (clock devices) | 1.56 V | 1.206 V |
| buffer (input pair) | 1.36 V | 1.222 V |

The worst devices in that run are now the oscillator's own bank switch (1.306 V) and varactor (1.305 V), which this change does not touch. The divider and buffer figures in the oscillator bench are about 0.1 V above the block benches at a similar swing. We have not separated the causes. That run takes its currents from the bias block instead of an ideal 50 uA, and its tank waveform is not a pure sine. The oscillator bench was not run at tt or ss_hot after the change.

## Caveats

- The kit's cap_cmim model has no bottom-plate capacitance. The bottom plates are placed on the gate side, where they lower the gate swing a little and reach the tank only through the coupling capacitor, but extraction will still add some tank loading.
- With AC coupling the input devices see about 80% of the tank swing. At 0.29 V single-ended peak (the smallest tank amplitude) the buffer gives 437 mV at tt and 392 mV at ss_hot, against 453 mV and 407 mV before (benches/outbuf.sp with the source changed to 0.29 V, schematic). At 0.2 V the divider still divides from 4.9 to 7.5 GHz at ss_hot, where the DC-coupled version started at 5.4 GHz (benches/cmldiv_a.sp with the sweep at 0.2 V, schematic).
- The gate bias settles with a time constant of about 10 ns after en rises, well inside the 0.3 us restart.
- The ss_hot stress figures (1.28 V and 1.29 V) are the highest of the three corners, but the bound applies at ff_cold. The amplitude-spread note records at most 0.71 V differential peak (0.36 V single-ended) at ss_hot.
