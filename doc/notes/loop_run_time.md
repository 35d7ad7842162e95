# Loop bench over its time limit

## Symptom

The transistor loop ran 700 ns after the first feedback edge at 3.1 ps steps and took 24 to 27 minutes a corner on a quiet machine, after about 4 minutes of oscillator runs for the band search. That left no room for the 200 to 201 MHz reference step, which on transistors projects to about 55 minutes. With other simulations sharing the machine, the first 20 ns slice of the loop deck took three times as long as before, and its projection of the run came out at 48 minutes.

## Cause

The run length had been set for the slow tail of the first cut's settling rather than for what the rows and the model comparison need, and everything in the bench ran one after the other.

## Fix

- The transistor phase-step run ends 400 ns after the first feedback edge. A first cut at 320 ns gave settled_ps = 1.64 ps at tt (loop bench, schematic), because the last few ps of the phase error decay with a time constant of about 60 ns, and ss_hot settles more slowly than tt.
- The reference step takes the specification's two-run substitute: the behavioural oscillator and divider settle from the same start and then see the step, and ten reference cycles at 201 MHz run on transistors, started in lock.
- The behavioural run, the ten cycles and the block measurements for the model run one after the other beside the transistor run, so at most two ngspice processes run at once.
- The behavioural deck took 2.3 s per ns of loop time at 3.1 ps steps, so its 816 ns would have outlasted the transistor run. Its oscillator has no tank to resolve, and it now takes steps of up to 10 ps (0.84 s per ns).
- The bench prints the projected and the actual minutes of each transistor run and its own wall time (bench_minutes).

At tt with the 320 ns run, on the shared machine, the transistor run took 36.5 minutes against 48.1 projected, the ten cycles 7.1 against 9.5, the behavioural run 12.1 minutes, and the whole bench 40.1 minutes with the oscillator runs of the band search already done.

At ss_hot with the 400 ns run, beside another corner's bench, settled_ps was 0.94 ps, the transistor run took 47.2 minutes against 51.3 projected, and the whole bench 54.8 minutes. At ff_cold, on the netlist after the oscillator change and beside the ss_hot bench for its first half, settled_ps was 0.53 ps, the transistor run took 46.8 minutes against 57.8 projected, and the whole bench 55.2 minutes.
