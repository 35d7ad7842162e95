# Loop bandwidth near its lower limit

## Symptom

bandwidth_low (at least 3 MHz) stood at 3.024 MHz at ff_cold and 3.03 MHz at ss_hot in the clean-clone CI of commit 587760b, less than 1% inside its limit. With the bank's larger unit (note on the band coverage missed at the crossings) the model bench gave 3.137, 3.056 and 2.988 MHz at tt, ss_hot and ff_cold, so ff_cold missed the row, while bandwidth_high (at most 6 MHz) gave 5.165, 5.073 and 5.481 MHz and phase_margin (at least 55°) 61.6, 63.6 and 58.2°. These are model bench runs of the previous working state, schematic with the extracted bank.

## Cause

The bandwidth follows Icp·R1·Kvco. The local gain spreads from about 230 to 430 MHz/V over the lock points (pending list, vco_gain_spread), so the lowest bandwidth comes from the lowest gain at a band's end and the highest from the highest gain at ff_cold. The pump had been set at 200 µA for the middle of the plan, not for the measured spread.

## Fix

The aim was every bandwidth at least 5% inside its limit at every corner (3.15 to 5.7 MHz), with phase_margin still met.

- The pump's reference diode has 34 fingers instead of 36, which raises the pump from 202 to 214 µA at code 3 (6%).
- C1 is four cap_cmim of 58.3 µm square (20.4 pF) instead of 63.2 µm (24 pF), which moves the zero up with the bandwidth.
- C2 is 0.64 pF instead of 1.2 pF, with about 0.2 pF of varactor beside it. A larger C2 lowers the third pole, which peaks the closed loop and raises the largest bandwidth at ff_cold.

`pllmodel linear` on the model bench's parameter files of the previous state, scaled by hand for the new values, predicted 3.18 MHz for the smallest bandwidth, 5.67 MHz for the largest and 58.9° for the smallest margin. The scaled files were only a check, not a measurement.

## Result

The clean-clone `.ci/run` of commit 8efecc6 (schematic with the extracted bank, model fed by the block runs):

| row | limit | tt | ss_hot | ff_cold | distance from the limit, worst |
|---|---|---|---|---|---|
| bandwidth_low | ≥ 3 MHz | 3.291 | 3.155 | 3.184 | 5.2% (ss_hot) |
| bandwidth_high | ≤ 6 MHz | 5.278 | 5.127 | 5.639 | 6.0% (ff_cold) |
| phase_margin | ≥ 55° | 63.1 | 66.0 | 58.8 | 3.8° (ff_cold) |

## What it cost

With C2 at 0.64 pF each pump pulse moves vctrl almost twice as far, and the model, which put a cycle's charge at the detector's edges, missed both agreement rows (21.8 to 30.1%). Putting C2 back was tried at ss_hot: 1.2 pF gave 3.27 to 5.38 MHz there and model_phase_step 20.3%, 0.95 pF gave 3.23 to 5.31 MHz and 23.5% (`signoff sim signoff/gamlock.toml loop model --corner ss_hot`), and the linear model puts ff_cold at 5.86 MHz and 55.3° with 1.2 pF. C2 stayed at 0.64 pF, and the model now places the pump's two switches as the transistors do (note on the model against the transistor loop).
