# Unsettled loop and failed measurement gave the same status

## Symptom

`pllmeasure phase` exited with status 1 when the phase error of a run never settled, and the loop bench let any status up to 1 through so that an unsettled loop still printed its figures for the rows to judge. An internal failure of the tool (an unexpected exception, such as memory running out on a long waveform) also exited with 1, so the bench would have read it as an unsettled loop.

## Cause

The tool caught every exception other than an input error in one handler that returned 1, and the unsettled case returned the same value.

## Fix

An unsettled loop now exits with 3, input errors with 2 and internal failures with 1. The loop bench accepts 0 and 3 only, in one helper used for every phase measurement. The unit test of `pllmeasure` covers both: a phase error that jumps by 30 ps in its last cycle gives 3 with its figures printed, and a run on a million-row waveform under a 16 MB memory limit gives 1 with nothing printed.
