# Every other detector edge moved by 1.4 ps

## Symptom

In the second transistor loop run (loop bench, tt, schematic, 600 ns after the first feedback edge) the phase error alternated by about 1.4 ps from one reference cycle to the next. With the remaining slow tail this left settled_ps at 1.72 ps, close to the 2 ps row.

## Cause

The /2 stages that make div64 and clk_logic were clocked straight from fdiv and fref. A TSPC stage presents a different input capacitance in its two states, so the detector's input nodes saw a load that changed on every other edge. This is a real deterministic error at half the reference frequency, not a simulation artefact.

## Fix

A kit buffer (sg13g2_buf_1) now sits between each detector input and its logic /2 stage, so the detector inputs see the same load on every edge. The run was also lengthened to 700 ns after the first feedback edge, because the measured Kvco at the lock point (277 to 325 MHz/V) is below the 335 MHz/V of the filter's first cut and the tail settles more slowly. The next run gave 0.13 ps.
