# Varactor stress at the top tap

## Symptom

With the varactor taps moved to vdd/2, 0.7 vdd and vdd for a flat local gain, and all three groups coupled to the tank through 50 fF of cap_cmim a varactor, the top group's gate reached 1.457 V above vctrl in band 0 at vctrl = 0.3 V at ff_cold (oscillator deck of benches/lib/sim.sh, schematic). The device bound is 1.32 V.

## Cause

Two things added up.

- The top group's gate sits at vdd (1.26 V at ff_cold) and carries about 80% of the tank swing on top of it. Band 0 at ff_cold has the largest amplitude of any state, 0.96 V differential peak. Once oscillating, the largest |Vgs| was 1.332 V.
- The remaining 0.125 V came from the first time step of the transient. The deck starts from .ic with the tank nodes 50 mV off vdd, and the operating point found under that constraint puts the varactor gates where no oscillating state takes them. The old bench took its stress figures from the whole run, including that step.

## Fix

- The top group's coupling capacitor is 24 fF a varactor (12.1 um square for 9 devices) instead of 50 fF. Its gate then follows about two thirds of the tank swing. With an ideal 0.48 V drive a side at ff_cold, the largest |Vgs| fell from 1.35 V to 1.28 V. We added one device to the group to keep its share of the tuning.
- The vco bench takes the stress figures from 2.5 ns on, when the kick has grown into a steady oscillation.

## Results

benches/vco_bench.sh, schematic, largest |Vgs| of the varactors over every band at 0.3 V and vdd - 0.3 V and every lock-range point:

| corner | varactor | every device in the list |
|---|---|---|
| tt | 1.176 V | 1.228 V (bank switch, band 4) |
| ss_hot | 1.074 V | 1.166 V (bank switch) |
| ff_cold | 1.279 V | 1.286 V (bank switch, band 7) |
