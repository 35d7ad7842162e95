# Oscillator did not start at the expected tail current

## Symptom

In the first tank sweep point at 0.45 pF (tt, schematic), the tail current from the class-B estimate (1.46 mA for 0.7 V with the measured 453 ohm tank) gave a ringing that decayed after the start-up kick. The amplitude correction in the sweep then ran the current up to 220 mA before the iteration count ended.

## Cause

The cross-coupled pair was 10 um by 0.13 um a side. At 0.7 mA a device it ran at about 0.8 V of Vgs, so its transconductance was only just above the 2/Rp needed to cancel the tank loss, and the pair's own loss at that overdrive took the rest.

## Fix

- The pair was doubled to 20 um (10 fingers) a side, which starts reliably from a 0.5 mA kick.
- The sweep starts from 1.5 times the class-B estimate and limits each amplitude correction to a factor between 0.5 and 2.

The pair was later widened again, to 40 um (20 fingers) a side, for band 15 at the slow corner (see Slowest band barely oscillating at the slow corner).
