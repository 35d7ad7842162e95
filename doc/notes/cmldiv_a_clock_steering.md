# First divider did not divide with the tank as its clock

## Symptom

The first cut of cmldiv_a had 6 um track and hold pairs under an 8 um clock pair. Driven by the tank source (0.35 V single-ended peak around vdd, 6.4 GHz) it held outp = outn and never toggled (benches/cmldiv_a.sp, tt, schematic).

## Cause

The clock common mode is vdd, far above the data common mode (about 1.0 V). The narrow data pairs needed 0.75 V of gate drive, which pulled their sources and the tail node down to 0.27 V and 0.18 V. The low clock side (0.85 V) then still had 0.67 V of gate drive, so the clock pair never steered the current and the latches had no gain.

## Attempts

| cut | tail node | result |
|---|---|---|
| 6 um data pairs, clock pair on the tank | 0.18 V | no division |
| NMOS source followers to lower the clock by one Vgs | 0.006 to 0.03 V | no division, tail starved |
| 24 um data pairs, clock pair on the tank | 0.28 V | divides 5.9 to 10 GHz |

The followers took the clock down to 0.46 to 0.61 V, and with a threshold near 0.5 V the clock pair could no longer carry the tail current without pushing the tail device into deep triode.

## Fix

We kept the clock pair on the tank and widened the track and hold pairs to 24 um. Their lower gate drive lifts the shared source node, so the low clock side is nearly cut off while the high side works as a switch. The loads were later raised from 1.85 to 2.65 um (about 380 ohm) to give the second divider more clock swing (see the note on the second divider at hot, low resistance).
