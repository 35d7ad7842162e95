# Band coverage missed at the crossings

## Symptom

The vco bench passes band_low and band_high at tt, ss_hot and ff_cold, but three of the six crossings missed one of them with the drawn bank of commit 587760b (unit 3.5 µm square, fixed tank capacitor 163 fF):

- ss_cold_bcs gave f_low_ghz = 6.271, 31 MHz above the 6.24 GHz of band_low.
- ss_bcs gave f_low_ghz = 6.252, 12 MHz above.
- ff_hot_low_wcs gave f_high_ghz = 6.547, 13 MHz below the 6.56 GHz of band_high.
- ff_wcs held band_high by 7 MHz only.

The overlap was never the problem. It stayed at 277% or more everywhere.

## Cause

The locked corners pair slow devices with wcs passives and fast devices with bcs passives. In both pairs the two effects pull the tank frequency in opposite directions, because slow devices raise it and wcs capacitors lower it. The crossings pair them the other way, so the two shifts add. The middle of the covered range moved from about 6.39 GHz at tt to 6.65 GHz at ss_cold_bcs and 6.15 GHz at ff_hot_low_wcs, while half the covered range was only 380 to 400 MHz there. The range was wide enough for the locked corners, but not for a shift of 250 MHz in either direction.

Shifting the range would fix one end and break the other, so the range itself had to grow.

## Fix

The bank's unit capacitor is now 4.0 × 3.5 µm (21 fF) instead of 3.5 µm square (18 fF). The larger unit widens the band step and the whole bank range by about 21%. The fixed tank capacitor went from 163 fF (10.42 µm square) to 152 fF (10.07 µm square), so that the bands are centred again.

- The schematic (bank_unit) and the drawing change together. The unit column in `layout/bank.py` follows the MIM width, so the pitch went from 5.0 to 5.5 µm, and the bus, the controls and the ring move with it. The cell is now 106.6 × 93.2 µm (9935 µm²).
- Only the MIM grows. The switch stays one 10 µm finger a unit, so an on unit has a lower Q.
- The unit can't grow much further. gamlock architecture (section Oscillator) asks for a fine range of at least three band steps, which is 200% overlap, and the smallest overlap is now 214% at ss_hot.

## Attempts

| unit | fixed capacitor | ss_cold_bcs f_low_ghz | ff_hot_low_wcs f_high_ghz | overlap at ss_hot | phase_noise at ss_hot |
|---|---|---|---|---|---|
| 3.5 × 3.5 µm (587760b) | 163 fF | 6.271 | 6.547 | 277% | -106.28 dBc/Hz |
| 4.1 × 3.5 µm | 150 fF | 6.186 | 6.620 | 204% | -106.26 dBc/Hz |
| 4.0 × 3.5 µm (taken) | 152 fF | 6.199 | 6.607 | 214% | -106.28 dBc/Hz |

The 4.1 µm unit gave 54 and 60 MHz at the two critical ends but left less than 4 points above the 200% overlap of the plan, so we took the 4.0 µm unit. It leaves 41 MHz at the low end and 47 MHz at the high end in the worst cases, against at least 15 MHz that we aimed for.

## Results

The two coverage tables come from the vco bench run by hand (`benches/command.sh benches/vco_bench.sh CORNER` after `make build layout extract`), schematic with the extracted bank. The before table ran in a clean clone of commit 587760b, and its rows at tt, ss_hot and ff_cold equal the CI figures in the README. The stress column is the largest |Vgs|, |Vgd| or |Vds| of any device in the bench.

### Before (unit 3.5 µm square, 163 fF)

| corner | f_low_ghz | f_high_ghz | overlap_pct | amplitude | stress |
|---|---|---|---|---|---|
| tt | 5.988 | 6.783 | 353 | 0.65 to 0.84 V | 1.225 V |
| ss_hot | 5.809 | 6.639 | 277 | 0.46 to 0.68 V | 1.162 V |
| ff_cold | 6.146 | 6.890 | 438 | 0.84 to 1.00 V | 1.284 V |
| ss_cold_wcs | 5.825 | 6.666 | 280 | 0.52 to 0.73 V | 1.169 V |
| ss_cold_bcs | 6.271 | 7.029 | 355 | 0.75 to 0.94 V | 1.196 V |
| ff_hot_low | 6.159 | 6.887 | 379 | 0.67 to 0.83 V | 1.160 V |
| ff_hot_low_wcs | 5.743 | 6.547 | 297 | 0.47 to 0.65 V | 1.160 V |
| ss_bcs | 6.252 | 7.005 | 354 | 0.68 to 0.88 V | 1.163 V |
| ff_wcs | 5.741 | 6.567 | 354 | 0.61 to 0.80 V | 1.288 V |

### After (unit 4.0 × 3.5 µm, 152 fF)

| corner | f_low_ghz | f_high_ghz | overlap_pct | amplitude | stress |
|---|---|---|---|---|---|
| tt | 5.918 | 6.838 | 276 | 0.63 to 0.85 V | 1.225 V |
| ss_hot | 5.738 | 6.701 | 214 | 0.44 to 0.69 V | 1.163 V |
| ff_cold | 6.080 | 6.936 | 346 | 0.81 to 1.01 V | 1.285 V |
| ss_cold_wcs | 5.754 | 6.729 | 216 | 0.50 to 0.75 V | 1.169 V |
| ss_cold_bcs | 6.199 | 7.077 | 277 | 0.72 to 0.95 V | 1.202 V |
| ff_hot_low | 6.091 | 6.933 | 297 | 0.65 to 0.84 V | 1.160 V |
| ff_hot_low_wcs | 5.674 | 6.607 | 231 | 0.44 to 0.66 V | 1.160 V |
| ss_bcs | 6.180 | 7.053 | 276 | 0.65 to 0.88 V | 1.164 V |
| ff_wcs | 5.673 | 6.627 | 278 | 0.59 to 0.81 V | 1.288 V |

The largest stress at ff_cold is 1.285 V, on the bit 3 switch in band 15 at the top of the control range, against 1.32 V. ff_wcs gives 1.288 V on the same switch in band 14, where it gave 1.288 V in band 15 before.

### Bank and phase noise

Bank bench (`signoff run signoff/bank.toml`, extracted, SIGNOFF PASS with DRC, LVS and both faults):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dnl_lsb | 0.040 | 0.037 | 0.043 |
| mean step (smallest to largest) | 6.18 fF (5.96 to 6.43) | 6.97 fF (6.73 to 7.23) | 5.39 fF (5.18 to 5.62) |
| capacitance at code 0 and code 15 | 76.9 and 169.7 fF | 80.7 and 185.2 fF | 73.2 and 154.0 fF |
| Q at code 0 and code 15 | 57.8 and 39.0 | 63.8 and 26.0 | 53.2 and 50.8 |

The phase_noise bench (`signoff sim signoff/gamlock.toml phase_noise --corner C`, ISF estimate from runs of the schematic with the extracted bank) gave the figures below. The before figure at ss_hot ran in the same clone of 587760b, and those at tt and ff_cold are the README's figures from the clean-clone CI of commit 519435b, which had the same oscillator and bank.

| corner | before | after | worst case after (band, frequency, vctrl) |
|---|---|---|---|
| tt | -108.5 dBc/Hz | -108.58 dBc/Hz | 4, 6.560 GHz, 0.727 V |
| ss_hot | -106.28 dBc/Hz | -106.28 dBc/Hz | 7, 6.242 GHz, 0.699 V |
| ff_cold | -109.6 dBc/Hz | -109.59 dBc/Hz | 7, 6.560 GHz, 0.826 V |

The worst case at ss_hot moved from band 1 at 6.56 GHz to band 7 at 6.24 GHz, where the bank's bias path adds -121.0 dBc/Hz. Band 1 at 6.56 GHz now gives -106.41 dBc/Hz.

## Caveat on the bench's window

The oscillator test circuit measures frequency from the rising crossings between 2.5 and 3.0 ns, and `pllmeasure freq` needs at least three of them. Below 6 GHz that window holds fewer than three periods, so a run may find only two crossings, depending on its phase. Band 15 at 0.3 V runs below 6 GHz at tt, ss_hot, ss_cold_wcs, ff_hot_low_wcs and ff_wcs, both before and after this change. With the 4.1 µm unit the bench stopped at ff_hot_low_wcs and ff_wcs for this reason. We took the attempt's figures at those two crossings from a copy of the bench with the window ending at 3.2 ns, which moved the frequencies of the shared runs by less than 0.01 MHz. Every figure of the taken design comes from the bench as it stands, but it can fail the same way after any change that shifts the phase of those runs.
