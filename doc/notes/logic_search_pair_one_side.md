# The band search kept a pair on one side of the target

## Symptom

We ran logiccheck on the measured typical parameter file (model, schematic block runs). At targets of 6.400 and 6.405 GHz the search chose band 8, which lies 37.4 and 42.4 MHz below the target at vmid. Band 7 lies 9.1 and 4.1 MHz above it, so the nearest check failed, as did cold_200 and the band_at checks of the cases that lock at 200 MHz.

On the cases placed again for the measured file, the same search also chose band 12 at 6.225 GHz and band 4 at 6.600 GHz. These lie 39.4 and 45.8 MHz from the target, where the nearest band lies 3.5 and 4.6 MHz away.

## Cause

Steps 1 to 3 count for 128 cycles, where one count is 50 MHz at the output. That is more than a band step (46.5 MHz between band 7 and band 8 at vmid), so a coarse step can misjudge a band next to the target. At 6.400 GHz band 8 runs at 6362.6 MHz, which is 127.25 counts on average, and the first step read 128. The search took band 8 as fast enough and went on through bands 12, 10 and 9. It then counted band 8 again as the neighbour across the last decision and kept it, because band 8 was nearer than band 9. Both bands of that pair lie below the target, so band 7 was never counted.

The pair rule assumes that the target lies between the result and its neighbour. This holds only when every coarse step was right, and its bound of half a step plus one count hides the error here because 37.4 MHz is below 23.2 + 25 MHz.

## Fix

When the neighbour count falls on the same side of the target as the band before it, the search now moves one band further in the same direction and counts that band for 256 cycles as well. The pair is judged once the counts fall on either side, or at band 0 or band 15. The longer search happens only after a coarse step has misjudged a band, and it costs 8 + 256 cycles for each extra band.

At 6.400 GHz the search now chooses band 7 and locks at vctrl 0.575 V. The lock flag rises 15.7 µs after enable, against 13.0 µs before. With the fix every one of the 97 cases passes on the measured file. The reset test and the RTL testbench pass unchanged (the testbench's 200 MHz search still takes 2 + 3 × 136 + 2 × 264 cycles). The RTL is lint clean in Verilator with -Wall.
