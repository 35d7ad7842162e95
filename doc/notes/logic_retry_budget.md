# A band just short of the target was retried forever

## Symptom

In logiccheck case moved_up_7 (loop model, hand-made typical parameter file) the loop locked in band 7 at 200 MHz, and the reference then moved to 205 MHz, 34 MHz beyond band 7's reach. The logic lost lock, retried band 7, asserted lock again 2.5 µs later, lost it 4.4 µs after that, and repeated this until the end of the 60 µs run without ever searching.

## Cause

A frequency error of 0.5% is about 0.33 counts a window, so four windows can stay within ±1 count and the lock test passes before the error builds up to a loss of lock. Every lock assertion cleared the retry budget, so each loss of lock was treated as the first one.

## Fix

A lock assertion now clears only the flag that marks a fresh search. The retry budget is cleared once lock has held for 64 windows (about 41 µs), which a band short of the target by more than 0.1% cannot do. In moved_up_7 the second loss of lock now starts a search, which chooses band 5, and the loop locks there.
