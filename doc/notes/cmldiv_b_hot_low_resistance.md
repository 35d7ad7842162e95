# Second divider failed at ss, bcs, 125 °C

## Symptom

Run at crossings outside the locked corners, cmldiv_b stopped dividing with ss devices, bcs passives, 1.14 V and 125 °C. The output ran at 2.49 GHz with 73 mV of swing (benches/cmldiv_b.sp, schematic, header changed to that crossing). With ff devices and bcs passives at 125 °C it still divided, but with only 134 mV.

## Cause

Hot devices and low rppd both reduce the latch gain. The clock bias (the diode plus 0.12 V) fell to 0.655 V, the tail node to 0.08 V, and the tail current collapsed. The divider then ran as a weakly injection-locked oscillator. Alone on a sine source it needed more than 0.12 V of clock (single-ended peak), while cmldiv_a delivers about 0.13 V there.

## Attempts

We searched for the smallest clock amplitude that still gives an exact divide-by-2 at both 2.95 and 3.45 GHz, with cmldiv_b alone on a sine source (single-ended peak, schematic). The lowest amplitude tried was 0.06 V.

| clock bias shift | load | tail | clock pair | data pairs | ss, bcs, 1.14 V, 125 °C | ff, wcs, 1.26 V, -40 °C | tt | tt power |
|---|---|---|---|---|---|---|---|---|
| 0.20 V | 600 ohm | 40 um | 16 um | 24 um | 0.15 V | 0.06 V | 0.10 V | |
| 0.27 V | 600 ohm | 40 um | 16 um | 24 um | 0.20 V | 0.06 V | 0.10 V | |
| 0.32 V | 600 ohm | 40 um | 16 um | 24 um | 0.20 V | 0.06 V | 0.10 V | |
| 0.20 V | 740 ohm | 40 um | 16 um | 24 um | 0.15 V | 0.06 V | 0.06 V | |
| 0.20 V | 600 ohm | 60 um | 16 um | 24 um | 0.20 V | 0.06 V | 0.08 V | |
| 0.20 V | 600 ohm | 40 um | 32 um | 24 um | 0.20 V | 0.08 V | 0.10 V | |
| 0.27 V | 740 ohm | 60 um | 24 um | 32 um | 0.08 V | 0.06 V | 0.06 V | 2.7 mW |
| 0.27 V | 740 ohm | 40 um | 24 um | 32 um | 0.06 V | 0.06 V | 0.06 V | 1.8 mW |

## Fix

We took the last row. The wider pairs carry the current at a lower gate drive, and the higher clock bias keeps the tail device out of deep triode. The divider now works at every crossing we ran (ss or ff devices, wcs or bcs passives, 1.14 or 1.26 V, -40 or 125 °C) with at least 345 mV of differential peak output.
