# Behavioural run at ff_cold failed on a warning

## Symptom

The first ff_cold run of the loop bench stopped after its behavioural run with "ngspice reported an error", quoting "Warning: Dynamic gmin stepping failed" and "Warning: True gmin stepping failed". The bench then ended its transistor run, which was a third done.

## Cause

The behavioural deck's operating point at -40 °C needs source stepping, which ngspice reached after both gmin methods had failed, and the run itself completed. The run check in `benches/lib/sim.sh` treats any line ending in "failed" as a failed measure, so the two warnings voided a good run.

## Fix

The run check now ignores lines ending in "gmin stepping failed". An operating point that source stepping does not find either aborts the run, which the check still catches.
