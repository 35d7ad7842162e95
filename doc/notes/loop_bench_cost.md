# Loop bench within the CI budget

## Symptom

One `signoff sim` of the loop bench at tt took 44.9 core-minutes on commit e637a36. Over three corners that is about 135 of the 150 core-minutes that the whole CI run may use, and the bench repeated work:

- The band search ran eight oscillator decks of 20 ns with vctrl behind 8.8 kΩ and no C2, and the behavioural fit ran a 31 ns divider chain deck, while the model's block measurements ran the same band again in 4.5 ns decks of another test circuit.
- The settling run was simulated twice, once to just past the reference step so that the ten transistor cycles could start early, and once through the step.
- A 20 ns slice of the whole transistor loop timed the ten cycles' reference, with the dividers released at 15 ns.
- The behavioural runs stepped at most 10 ps through 1.08 µs.

## Fix

- The band search and the lock band's oscillator rows are runs of the one oscillator test circuit (`benches/lib/oscillator_circuit.sp`), made by `measure_blocks PARAMS loop 6.4e9` of `benches/lib/blocks.sh`. The search takes the binary steps at vmid, then the neighbour across the last decision, and keeps the band whose vmid frequency lies nearer the target, as the logic does. The preset voltage is where the model's curve of that band crosses 6.4 GHz (`pllmodel curve`).
- The behavioural oscillator takes the model's own curve of the band, every 10 mV, as its f(vctrl) (a `pwl` in a `.func`), and its amplitude, varactor load, divider delay, release latency and edge from the same block runs. The model runs on that parameter file unmodified. A 20 ns run of the behavioural oscillator alone prints its frequency and local gain at the preset voltage beside the model's.
- The settling run and the reference step are one run, and the ten cycles follow it.
- The dividers are released at 6 ns, once the oscillator's amplitude has settled, instead of 15 ns. The ten cycles start from the second feedback edge after release (note on the ten transistor cycles that counted 31 at ff_cold), so the transistor slice runs 12.5 ns and the ten cycles about 62 ns, against 20 and 67 ns before.
- The behavioural runs step at most 20 ps, and `pllmeasure phase` and `edges` time each edge by the cubic through the two samples on each side of the crossing.

## Time step of the behavioural run

The settling run of e637a36 at tt (617 ns, band 6, preset 0.5813 V) was rerun by hand with other largest steps. The figures are over the 20 cycles before the step.

| largest step | time points | CPU | settled_ps, linear / cubic crossing | mean error, linear / cubic |
|---|---|---|---|---|
| 10 ps | 61,694 | not timed alone | 1.079 / 1.078 ps | -4.868 / -4.862 ps |
| 20 ps | 30,790 | 266 s | 1.413 / 1.156 ps | -4.682 / -4.564 ps |
| 25 ps | | 219 s | 1.437 / 1.338 ps | -4.724 / -4.643 ps |
| 40 ps | | 179 s | 3.805 / 3.520 ps | -0.106 / 0.073 ps |
| 40 ps, trtol 1 | 20,932 | 262 s | 0.845 / 0.877 ps | -5.606 / -5.561 ps |

At 20 ps, vctrl sampled before each reference edge over the last 23 cycles differs from the 10 ps run by at most 0.05 mV, about 18 kHz at the local gain, so the loop itself is simulated alike. The extra scatter of the linear figures comes from timing steep edges between samples 20 ps apart. With the cubic, settled_ps moves by 0.08 ps, and the mean error by 0.3 ps. At 25 ps and above, settled_ps moves by more than 0.1 ps, so 20 ps is kept.

## Result

In the clean-clone run of commit a355c94 the loop bench took 14.1 to 14.2 CPU minutes a corner: the block measurements and band search about 2, the transistor slice about 1.2, the settling and reference-step run 5.6 to 6.2 and the ten transistor cycles 4.7 to 5.1. Its rows moved as the note on CI run time lists, and every one is still met.

