# Ten transistor cycles counted 31 at ff_cold

## Symptom

With the dividers released at 6 ns instead of 15 ns, the loop bench's ten transistor cycles at ff_cold counted 31 output cycles in the first feedback period and 32 in the nine after it, so the bench stopped with "31 to 32 output cycles per feedback cycle at 201 MHz, not 32". vctrl rose by only 7.3 mV over the ten cycles, against 63.8 mV in the run of commit c5b02b2.

## Cause

The first feedback edge after release came 237 ps late against the edges that followed it (feedback edges at 6.559, 11.330, 16.339 and 21.354 ns, a first period of 4.771 ns against 5.010 ns after it). The slice placed the reference from that first edge, so the ten cycles started with the steady feedback about 240 ps early instead of at the settling run's lock error, and the first period held one tank cycle too few.

## Fix

The slice runs to 12.5 ns, past the second feedback edge, and the ten cycles take the second edge as the one the reference is placed against, with the detector released 1 ns before it. At ff_cold the ten cycles then counted 32 in every period and vctrl rose by 68.0 mV (loop bench run by hand at ff_cold). make loop-transistor places its phase error the same way.
