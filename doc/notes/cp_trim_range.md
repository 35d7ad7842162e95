# Pump trim range short at code 7

## Symptom

With binary trim groups of 20, 40 and 80 fingers over a base of 84, icp_trim gave 124, 206 and 310 uA at codes 0, 3 and 7 from an ideal 50 uA reference, and 125, 208 and 312 uA from the bias block (benches/cp.sp, tt, schematic). The plan asks for 0.6 to 1.6 times the nominal 200 uA, which is 120 to 320 uA.

## Cause

A linear binary trim that spans 120 to 320 uA has steps of 28.6 uA and puts code 3 at 206 uA, so the finger counts were right in principle. The current per finger falls as the total grows, because the steering switches and the down source's drain see a larger drop. It was 1.49 uA at code 0 and 1.39 uA at code 7, so the top group lost about 6%. The base group had four fingers too many.

## Fix

- The base group is 80 fingers and the top trim group 88 (eight over its binary weight). The replica keeps a quarter of each group (20 and 22 fingers).
- The two smaller trim groups are unchanged.

| code | before | after | plan |
|---|---|---|---|
| 0 | 125.0 uA | 119.3 uA | 120 uA |
| 3 | 207.5 uA | 202.2 uA | 200 uA |
| 7 | 312.2 uA | 317.3 uA | 320 uA |

All figures are from benches/cp.sp at tt (schematic) with the pump fed by the bias block. Up and down currents at code 3 still match within 0.5% at 0.3 V, vmid and 0.9 V.
