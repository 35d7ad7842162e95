# Detector released after the dividers gave a down kick

## Symptom

The first logic released the dividers at a clk_logic edge and the detector reset and the pump one cycle later. In logiccheck (loop model, hand-made typical parameter file) the first detector cycle after every pump release put -0.48 to -0.79 pC into the filter, against a limit of 0.22 pC, both at the end of the band search and at the standby exit. Relock after 100 µs of standby took 1.15 to 1.40 µs.

## Cause

clk_logic is the reference halved, so each of its edges follows a reference edge at the detector by the TSPC and clock-to-output delays. The detector reset was therefore always released just after a reference edge and just before the feedback edge that follows it by the release latency. The detector saw the feedback edge alone and drove the down current for nearly a whole reference period, until the next reference edge.

## Fix

The detector now leaves reset one cycle before the dividers, while div64 is still held, so a reference edge sets its up side and the held pump delivers nothing. The dividers and the pump are then released together on the next clk_logic edge, and the first pulse lasts the release latency plus the reset pulse, with the sign that pulls the feedback in. After a search or a retry the dividers are held for one cycle before the detector is armed, so a divider output that moves as it enters reset cannot reach the detector.

| case | first-cycle charge before | relock before | relock after |
|---|---|---|---|
| standby_100us (200 MHz) | -0.68 pC | 1.40 µs | 0.90 µs |
| standby_100us_195 (195 MHz) | -0.79 pC | 1.31 µs | 0.91 µs |
| standby_100us_205 (205 MHz) | -0.48 pC | 1.15 µs | 0.88 µs |

Every figure is from logiccheck on tests/cases/logic_cases.txt with the model's typical parameter file, not from transistors. After the fix every release stays within the 0.22 pC limit.

## Later change

With the release retimed in front of the detector and the dividers, so that the first feedback edge comes one reference period after the retiming edge plus a release error of at most ±0.5 ns, the early detector release pairs an old reference edge with that feedback edge. The detector, the dividers and the pump therefore now leave reset on one clk_logic edge, entering ACQUIRE, and ARM releases nothing. The first pulse then lasts the release error alone. With the hand-made typical parameter file (tests/cases/model_tt.txt, release error ±0.5 ns, not from transistors) the model's relock after 100 µs of standby is 0.87 µs at the lowest and highest lock vctrl, and vctrl moves by at most 164 mV after the release.
